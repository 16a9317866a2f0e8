* ctle_r8: CTLE headroom with the outer level held, boost codes 7, 4, 3 and 0

* transmitter, 800 mVppd into a matched load through 50 ohm per side, 15 ps edges
.param ui=62.5p edge=15p
.param s3=0.4 s1=0.1333
* held +3, +1, -1 and -3, then a pattern with three-symbol outer runs
Vtxp txp 0 pwl(0 0 0.1n 0
+ {0.1n+edge} {s3} 0.9n {s3} {0.9n+edge} {s1} 1.5n {s1} {1.5n+edge} {-s1}
+ 2.1n {-s1} {2.1n+edge} {-s3} 2.9n {-s3} {2.9n+edge} {-s1}
+ {2.9n+2*ui} {-s1} {2.9n+2*ui+edge} {s3} {2.9n+5*ui} {s3} {2.9n+5*ui+edge} {-s1}
+ {2.9n+6*ui} {-s1} {2.9n+6*ui+edge} {s1} {2.9n+7*ui} {s1} {2.9n+7*ui+edge} {-s3}
+ {2.9n+10*ui} {-s3} {2.9n+10*ui+edge} {s1} {2.9n+12*ui} {s1} {2.9n+12*ui+edge} {s3}
+ {2.9n+15*ui} {s3} {2.9n+15*ui+edge} {-s3} {2.9n+18*ui} {-s3} {2.9n+18*ui+edge} {s3}
+ {2.9n+21*ui} {s3} {2.9n+21*ui+edge} {-s1} 4.4n {-s1})
Vtxn txn 0 pwl(0 0 0.1n 0
+ {0.1n+edge} {-s3} 0.9n {-s3} {0.9n+edge} {-s1} 1.5n {-s1} {1.5n+edge} {s1}
+ 2.1n {s1} {2.1n+edge} {s3} 2.9n {s3} {2.9n+edge} {s1}
+ {2.9n+2*ui} {s1} {2.9n+2*ui+edge} {-s3} {2.9n+5*ui} {-s3} {2.9n+5*ui+edge} {s1}
+ {2.9n+6*ui} {s1} {2.9n+6*ui+edge} {-s1} {2.9n+7*ui} {-s1} {2.9n+7*ui+edge} {s3}
+ {2.9n+10*ui} {s3} {2.9n+10*ui+edge} {-s1} {2.9n+12*ui} {-s1} {2.9n+12*ui+edge} {-s3}
+ {2.9n+15*ui} {-s3} {2.9n+15*ui+edge} {s3} {2.9n+18*ui} {s3} {2.9n+18*ui+edge} {-s3}
+ {2.9n+21*ui} {-s3} {2.9n+21*ui+edge} {s1} 4.4n {s1})
Rtxp txp coupp 50
Rtxn txn coupn 50
Ccoupp coupp padp 10n
Ccoupn coupn padn 10n

Vdd vdd 0 {vdd}
xterm padp padn tapp tapn vcm vdd 0 rx_term
xctle tapp tapn outp outn boost0 boost1 boost2 ibias vdd 0 rx_ctle

* boost code, static logic levels through 1k
Vboost0 boostsrc0 0 {vdd}
Vboost1 boostsrc1 0 {vdd}
Vboost2 boostsrc2 0 {vdd}
Rboost0 boostsrc0 boost0 1k
Rboost1 boostsrc1 boost1 1k
Rboost2 boostsrc2 boost2 1k

* ibias from a current source until rx_idac is in the bench
Ibias vdd ibias {50u/rspread}
Rbias ibias 0 1Meg

* wires between blocks
Cwpadp padp 0 {1f*wire*cspread}
Cwpadn padn 0 {1f*wire*cspread}
Cwtapp tapp 0 {1f*wire*cspread}
Cwtapn tapn 0 {1f*wire*cspread}
Cwoutp outp 0 {1f*wire*cspread}
Cwoutn outn 0 {1f*wire*cspread}

* six rx_slicer inputs per output, clocks held in track (the heavier input load), offsets idle
Vtrack tracksrc 0 {vdd}
Rtrack tracksrc track 1k
Vregen regensrc 0 0
* the slicers' six bias references in parallel, 50 uA each as rx_idac feeds them
Islbias vdd slbias {300u/rspread}
Rregen regensrc regen 1k
xslice0 outp outn track regen ioff ioff slbias slice0p slice0n vdd 0 rx_slicer
xslice1 outp outn track regen ioff ioff slbias slice1p slice1n vdd 0 rx_slicer
xslice2 outp outn track regen ioff ioff slbias slice2p slice2n vdd 0 rx_slicer
xslice3 outp outn track regen ioff ioff slbias slice3p slice3n vdd 0 rx_slicer
xslice4 outp outn track regen ioff ioff slbias slice4p slice4n vdd 0 rx_slicer
xslice5 outp outn track regen ioff ioff slbias slice5p slice5n vdd 0 rx_slicer

.save v(vdd) v(outp) v(outn) v(xctle.sp) v(xctle.sn)
.save @n.xctle.ninp[vdssat] @n.xctle.ninn[vdssat] @n.xctle.ntailp[vdssat] @n.xctle.ntailn[vdssat]

.control
set num_threads=1

* worst cases over the codes live in the const plot
setplot const
let supply = 0
let inworst = 1000
let tailworst = 1000
let heldworst = 1000
let ratioworst = 1000
let topworst = 0

op
let const.supply = v(vdd)

foreach code 7 4 3 0
  let level0 = const.supply * ($code % 2)
  let level1 = const.supply * (floor($code / 2) % 2)
  let level2 = const.supply * (floor($code / 4) % 2)
  alter vboost0 dc = $&level0
  alter vboost1 dc = $&level1
  alter vboost2 dc = $&level2
  tran 1p 4.4n 0 1p

  * V_DS less the model's own vdssat, over the whole run
  let inp = v(outn) - v(xctle.sp) - @n.xctle.ninp[vdssat]
  let inn = v(outp) - v(xctle.sn) - @n.xctle.ninn[vdssat]
  let tailp = v(xctle.sp) - @n.xctle.ntailp[vdssat]
  let tailn = v(xctle.sn) - @n.xctle.ntailn[vdssat]
  let inpmin = 1000 * vecmin(inp)
  let innmin = 1000 * vecmin(inn)
  let tailpmin = 1000 * vecmin(tailp)
  let tailnmin = 1000 * vecmin(tailn)
  let inmin = (inpmin lt innmin) * inpmin + (inpmin ge innmin) * innmin
  let tailmin = (tailpmin lt tailnmin) * tailpmin + (tailpmin ge tailnmin) * tailnmin
  let const.inworst = (inmin lt const.inworst) * inmin + (inmin ge const.inworst) * const.inworst
  let const.tailworst = (tailmin lt const.tailworst) * tailmin + (tailmin ge const.tailworst) * const.tailworst
  if $code eq 7
    let const.topworst = (inmin lt tailmin) * inmin + (inmin ge tailmin) * tailmin
  end

  * settled levels and headroom over the last 250 ps of each hold
  linearize v(outp) v(outn) inp inn tailp tailn
  let out = v(outp) - v(outn)
  let plus3 = mean(out[650,900])
  let plus1 = mean(out[1250,1500])
  let minus1 = mean(out[1850,2100])
  let minus3 = mean(out[2650,2900])
  let inner = plus1 - minus1
  let upper = (plus3 - plus1) / inner
  let lower = (minus1 - minus3) / inner
  let ratio = (upper lt lower) * upper + (upper ge lower) * lower
  let const.ratioworst = (ratio lt const.ratioworst) * ratio + (ratio ge const.ratioworst) * const.ratioworst
  foreach name inp inn tailp tailn
    foreach window 650 1250 1850 2650
      let part = 1000 * vecmin({$name}[$window,$window+250])
      let const.heldworst = (part lt const.heldworst) * part + (part ge const.heldworst) * const.heldworst
    end
  end
  destroy
  destroy
end

let worst = (const.inworst lt const.tailworst) * const.inworst + (const.inworst ge const.tailworst) * const.tailworst
echo "in_headroom_mv = $&const.inworst"
echo "tail_headroom_mv = $&const.tailworst"
echo "headroom_top_mv = $&const.topworst"
echo "headroom_min_mv = $&worst"
echo "held_headroom_mv = $&const.heldworst"
echo "spacing_ratio = $&const.ratioworst"
rusage totalcputime
.endc
.end
