* ctle_r8: CTLE headroom and level spacing at boost codes 7, 4, 3 and 0

.include ../channel.sp

.param ui=62.5p edge=15p tb=0.25n
.param s3=0.4 s1=0.1333

* transmitter, 800 mVppd into a matched load through 50 ohm per side, 15 ps edges
* held +3, +1, -1 and -3, then three-symbol outer runs, straight into the pads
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

* symbol-rate run through the lane's channel: from tb, four lead-in symbols and a de Bruijn
* sequence of order 3, so that every level follows every pair of levels once. Of the
* sequences tried, this one has the least bias in the levels three to ten symbols back.
Vprbsp prbsp 0 pwl(0 0 {tb} 0 {tb+edge} {s1} {tb+2*ui} {s1} {tb+2*ui+edge} {-s3}
+ {tb+5*ui} {-s3} {tb+5*ui+edge} {s1} {tb+6*ui} {s1} {tb+6*ui+edge} {-s3}
+ {tb+7*ui} {-s3} {tb+7*ui+edge} {s3} {tb+8*ui} {s3} {tb+8*ui+edge} {-s1}
+ {tb+9*ui} {-s1} {tb+9*ui+edge} {s3} {tb+11*ui} {s3} {tb+11*ui+edge} {-s1}
+ {tb+12*ui} {-s1} {tb+12*ui+edge} {s1} {tb+14*ui} {s1} {tb+14*ui+edge} {-s1}
+ {tb+15*ui} {-s1} {tb+15*ui+edge} {s1} {tb+16*ui} {s1} {tb+16*ui+edge} {s3}
+ {tb+17*ui} {s3} {tb+17*ui+edge} {s1} {tb+18*ui} {s1} {tb+18*ui+edge} {-s1}
+ {tb+20*ui} {-s1} {tb+20*ui+edge} {-s3} {tb+21*ui} {-s3} {tb+21*ui+edge} {s3}
+ {tb+22*ui} {s3} {tb+22*ui+edge} {s1} {tb+23*ui} {s1} {tb+23*ui+edge} {-s3}
+ {tb+24*ui} {-s3} {tb+24*ui+edge} {-s1} {tb+25*ui} {-s1} {tb+25*ui+edge} {s1}
+ {tb+26*ui} {s1} {tb+26*ui+edge} {-s1} {tb+27*ui} {-s1} {tb+27*ui+edge} {-s3}
+ {tb+28*ui} {-s3} {tb+28*ui+edge} {s1} {tb+29*ui} {s1} {tb+29*ui+edge} {-s1}
+ {tb+30*ui} {-s1} {tb+30*ui+edge} {s3} {tb+31*ui} {s3} {tb+31*ui+edge} {s1}
+ {tb+32*ui} {s1} {tb+32*ui+edge} {s3} {tb+33*ui} {s3} {tb+33*ui+edge} {-s3}
+ {tb+35*ui} {-s3} {tb+35*ui+edge} {s3} {tb+38*ui} {s3} {tb+38*ui+edge} {-s3}
+ {tb+39*ui} {-s3} {tb+39*ui+edge} {s3} {tb+40*ui} {s3} {tb+40*ui+edge} {-s3}
+ {tb+41*ui} {-s3} {tb+41*ui+edge} {s1} {tb+42*ui} {s1} {tb+42*ui+edge} {s3}
+ {tb+44*ui} {s3} {tb+44*ui+edge} {s1} {tb+47*ui} {s1} {tb+47*ui+edge} {s3}
+ {tb+48*ui} {s3} {tb+48*ui+edge} {-s1} {tb+49*ui} {-s1} {tb+49*ui+edge} {-s3}
+ {tb+51*ui} {-s3} {tb+51*ui+edge} {-s1} {tb+52*ui} {-s1} {tb+52*ui+edge} {-s3}
+ {tb+53*ui} {-s3} {tb+53*ui+edge} {-s1} {tb+54*ui} {-s1} {tb+54*ui+edge} {s3}
+ {tb+55*ui} {s3} {tb+55*ui+edge} {-s1} {tb+57*ui} {-s1} {tb+57*ui+edge} {s3}
+ {tb+58*ui} {s3} {tb+58*ui+edge} {-s3} {tb+59*ui} {-s3} {tb+59*ui+edge} {-s1}
+ {tb+62*ui} {-s1} {tb+62*ui+edge} {s1} {tb+63*ui} {s1} {tb+63*ui+edge} {-s3}
+ {tb+64*ui} {-s3} {tb+64*ui+edge} {s1} {tb+66*ui} {s1} {tb+66*ui+edge} {-s3} {tb+68*ui} {-s3})
Vprbsn prbsn 0 pwl(0 0 {tb} 0 {tb+edge} {-s1} {tb+2*ui} {-s1} {tb+2*ui+edge} {s3}
+ {tb+5*ui} {s3} {tb+5*ui+edge} {-s1} {tb+6*ui} {-s1} {tb+6*ui+edge} {s3}
+ {tb+7*ui} {s3} {tb+7*ui+edge} {-s3} {tb+8*ui} {-s3} {tb+8*ui+edge} {s1}
+ {tb+9*ui} {s1} {tb+9*ui+edge} {-s3} {tb+11*ui} {-s3} {tb+11*ui+edge} {s1}
+ {tb+12*ui} {s1} {tb+12*ui+edge} {-s1} {tb+14*ui} {-s1} {tb+14*ui+edge} {s1}
+ {tb+15*ui} {s1} {tb+15*ui+edge} {-s1} {tb+16*ui} {-s1} {tb+16*ui+edge} {-s3}
+ {tb+17*ui} {-s3} {tb+17*ui+edge} {-s1} {tb+18*ui} {-s1} {tb+18*ui+edge} {s1}
+ {tb+20*ui} {s1} {tb+20*ui+edge} {s3} {tb+21*ui} {s3} {tb+21*ui+edge} {-s3}
+ {tb+22*ui} {-s3} {tb+22*ui+edge} {-s1} {tb+23*ui} {-s1} {tb+23*ui+edge} {s3}
+ {tb+24*ui} {s3} {tb+24*ui+edge} {s1} {tb+25*ui} {s1} {tb+25*ui+edge} {-s1}
+ {tb+26*ui} {-s1} {tb+26*ui+edge} {s1} {tb+27*ui} {s1} {tb+27*ui+edge} {s3}
+ {tb+28*ui} {s3} {tb+28*ui+edge} {-s1} {tb+29*ui} {-s1} {tb+29*ui+edge} {s1}
+ {tb+30*ui} {s1} {tb+30*ui+edge} {-s3} {tb+31*ui} {-s3} {tb+31*ui+edge} {-s1}
+ {tb+32*ui} {-s1} {tb+32*ui+edge} {-s3} {tb+33*ui} {-s3} {tb+33*ui+edge} {s3}
+ {tb+35*ui} {s3} {tb+35*ui+edge} {-s3} {tb+38*ui} {-s3} {tb+38*ui+edge} {s3}
+ {tb+39*ui} {s3} {tb+39*ui+edge} {-s3} {tb+40*ui} {-s3} {tb+40*ui+edge} {s3}
+ {tb+41*ui} {s3} {tb+41*ui+edge} {-s1} {tb+42*ui} {-s1} {tb+42*ui+edge} {-s3}
+ {tb+44*ui} {-s3} {tb+44*ui+edge} {-s1} {tb+47*ui} {-s1} {tb+47*ui+edge} {-s3}
+ {tb+48*ui} {-s3} {tb+48*ui+edge} {s1} {tb+49*ui} {s1} {tb+49*ui+edge} {s3}
+ {tb+51*ui} {s3} {tb+51*ui+edge} {s1} {tb+52*ui} {s1} {tb+52*ui+edge} {s3}
+ {tb+53*ui} {s3} {tb+53*ui+edge} {s1} {tb+54*ui} {s1} {tb+54*ui+edge} {-s3}
+ {tb+55*ui} {-s3} {tb+55*ui+edge} {s1} {tb+57*ui} {s1} {tb+57*ui+edge} {-s3}
+ {tb+58*ui} {-s3} {tb+58*ui+edge} {s3} {tb+59*ui} {s3} {tb+59*ui+edge} {s1}
+ {tb+62*ui} {s1} {tb+62*ui+edge} {-s1} {tb+63*ui} {-s1} {tb+63*ui+edge} {s3}
+ {tb+64*ui} {s3} {tb+64*ui+edge} {-s1} {tb+66*ui} {-s1} {tb+66*ui+edge} {s3} {tb+68*ui} {s3})
Rprbsp prbsp chinp 50
Rprbsn prbsn chinn 50
xchannel chinp chinn choutp choutn 0 tb_channel
* the channel joins the pads only in the symbol-rate run
Rjoinp choutp coupp 1e9
Rjoinn choutn coupn 1e9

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

* switch clocks with rx_clkbuf's edges (10 to 13 ps from 10 to 90 %), each behind 10 ohm
* cka and ckb cross vdd/2 ckoffset after alternate symbol edges at the source, which puts
* the slicers' sampling edges within a few ps of the eye centres found in the symbol-rate run.
.param ckoffset=78p ckedge=14p
Vcka ckasrc 0 pulse(0 {vdd} {ckoffset-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Vckab ckabsrc 0 pulse({vdd} 0 {ckoffset-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Vckb ckbsrc 0 pulse({vdd} 0 {ckoffset-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Vckbb ckbbsrc 0 pulse(0 {vdd} {ckoffset-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Rcka ckasrc cka 10
Rckab ckabsrc cka_b 10
Rckb ckbsrc ckb 10
Rckbb ckbbsrc ckb_b 10
Cwcka cka 0 {1f*wire*cspread}
Cwckab cka_b 0 {1f*wire*cspread}
Cwckb ckb 0 {1f*wire*cspread}
Cwckbb ckb_b 0 {1f*wire*cspread}

* six rx_slicers as in the lane, three a bank, offsets idle
* the slicers' six bias references in parallel, 50 uA each as rx_idac feeds them
Islbias vdd slbias {300u/rspread}
xslice0 outp outn cka_b cka ioff ioff slbias slice0p slice0n vdd 0 rx_slicer
xslice1 outp outn cka_b cka ioff ioff slbias slice1p slice1n vdd 0 rx_slicer
xslice2 outp outn cka_b cka ioff ioff slbias slice2p slice2n vdd 0 rx_slicer
xslice3 outp outn ckb_b ckb ioff ioff slbias slice3p slice3n vdd 0 rx_slicer
xslice4 outp outn ckb_b ckb ioff ioff slbias slice4p slice4n vdd 0 rx_slicer
xslice5 outp outn ckb_b ckb ioff ioff slbias slice5p slice5n vdd 0 rx_slicer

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
let prbsworst = 1000
let ratioworst = 1000
let topworst = 0
* levels of the 64 symbols after the lead-in, 0 for -3 up to 3 for +3
compose levels values 0 2 0 3 1 3 3 1 2 2 1 2 3 2 1 1 0 3 2 0 1 2 1 0 2 1 3 2 3 0 0 3 3 3 0 3 0 2 3 3 2 2 2 3 1 0 0 1 0 1 3 1 1 3 0 1 1 1 2 0 2 2 0 0

op
let const.supply = v(vdd)

foreach code 7 4 3 0
  let level0 = const.supply * ($code % 2)
  let level1 = const.supply * (floor($code / 2) % 2)
  let level2 = const.supply * (floor($code / 4) % 2)
  alter vboost0 dc = $&level0
  alter vboost1 dc = $&level1
  alter vboost2 dc = $&level2

  foreach run 0 1
    if $run eq 0
      alter rtxp = 50
      alter rtxn = 50
      alter rjoinp = 1e9
      alter rjoinn = 1e9
      tran 1p 4.4n 0 1p
    else
      alter rtxp = 1e9
      alter rtxn = 1e9
      alter rjoinp = 1e-3
      alter rjoinn = 1e-3
      tran 0.5p 4.9n 0 1p
    end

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
    let runmin = (inmin lt tailmin) * inmin + (inmin ge tailmin) * tailmin
    if $code eq 7
      let const.topworst = (runmin lt const.topworst) * runmin + (runmin ge const.topworst) * const.topworst
    end
    if $run eq 1
      let const.prbsworst = (runmin lt const.prbsworst) * runmin + (runmin ge const.prbsworst) * const.prbsworst
    end
    echo "code $code, run $run: inputs $&inmin mV, tails $&tailmin mV"
    linearize v(outp) v(outn) inp inn tailp tailn

    if $run eq 0
      * settled levels over the last 250 ps of each hold
      foreach name inp inn tailp tailn
        foreach window 650 1250 1850 2650
          let part = 1000 * vecmin({$name}[$window,$window+250])
          let const.heldworst = (part lt const.heldworst) * part + (part ge const.heldworst) * const.heldworst
        end
      end
    else
      * Eye on the 0.5 ps grid. Each symbol's window opens 270 ps (the channel's 250 ps and
      * 20 ps) after its edge at the source and spans 1.5 UI, so that the eye centre is inside
      * at every code. Per level we keep the sum, the minimum and the maximum at every phase,
      * masking other levels' symbols by 1 V.
      let out = v(outp) - v(outn)
      foreach level 0 1 2 3
        let sum$level = vector(188) * 0
        let low$level = vector(188) * 0 + 1
        let high$level = vector(188) * 0 - 1
      end
      let k = 0
      while k lt 64
        let start = 1540 + 125 * k
        let window = out[start,start+187]
        let symbol = const.levels[k]
        foreach level 0 1 2 3
          let mask = (symbol eq $level)
          let sum$level = sum$level + mask * window
          let above = window + 1 - mask
          let below = window - 1 + mask
          let low$level = (above lt low$level) * above + (above ge low$level) * low$level
          let high$level = (below gt high$level) * below + (below le high$level) * high$level
        end
        let k = k + 1
      end

      * The sampling phase is the one with the largest smallest eye, as the model picks it.
      let upper = low3 - high2
      let middle = low2 - high1
      let lower = low1 - high0
      let smallest = (upper lt middle) * upper + (upper ge middle) * middle
      let smallest = (lower lt smallest) * lower + (lower ge smallest) * smallest
      let best = vecmax(smallest)
      let phase = 0
      let k = 187
      while k ge 0
        if smallest[k] eq best
          let phase = k
        end
        let k = k - 1
      end
      let outer_top = sum3[phase] - sum2[phase]
      let inner = sum2[phase] - sum1[phase]
      let outer_bottom = sum1[phase] - sum0[phase]
      let ratio = (outer_top lt outer_bottom) * outer_top / inner + (outer_top ge outer_bottom) * outer_bottom / inner
      let phase_ps = 270 + 0.5 * phase
      let eye_mv = 1000 * best
      echo "code $code: sampled $&phase_ps ps after the source edge, smallest eye $&eye_mv mV, spacing $&ratio"
      let const.ratioworst = (ratio lt const.ratioworst) * ratio + (ratio ge const.ratioworst) * const.ratioworst
    end
    destroy
    destroy
  end
end

let worst = (const.inworst lt const.tailworst) * const.inworst + (const.inworst ge const.tailworst) * const.tailworst
echo "in_headroom_mv = $&const.inworst"
echo "tail_headroom_mv = $&const.tailworst"
echo "headroom_top_mv = $&const.topworst"
echo "headroom_min_mv = $&worst"
echo "held_headroom_mv = $&const.heldworst"
echo "prbs_headroom_mv = $&const.prbsworst"
echo "spacing_ratio = $&const.ratioworst"
rusage totalcputime
.endc
.end
