* ctle_ac: pads to slicer inputs through rx_term and rx_ctle, every boost code

* 50 ohm per side port, AC-coupled like the lane's transmitter
Vportp portp 0 dc 0 ac 0.5
Vportn portn 0 dc 0 ac -0.5
Rportp portp coupp 50
Rportn portn coupn 50
Ccoupp coupp padp 10n
Ccoupn coupn padn 10n

* separate supplies so that the CTLE current is read alone
Vddterm vddterm 0 {vdd}
Vddctle vddctle 0 {vdd}
xterm padp padn tapp tapn vcm vddterm 0 rx_term
xctle tapp tapn outp outn boost0 boost1 boost2 ibias vddctle 0 rx_ctle

* boost code, static logic levels through 1k
Vboost0 boostsrc0 0 0
Vboost1 boostsrc1 0 0
Vboost2 boostsrc2 0 0
Rboost0 boostsrc0 boost0 1k
Rboost1 boostsrc1 boost1 1k
Rboost2 boostsrc2 boost2 1k

* ibias from a current source until rx_idac is in the bench
Ibias vddctle ibias {50u/rspread}
Rbias ibias 0 1Meg

* wires between blocks
Cwpadp padp 0 {1f*wire*cspread}
Cwpadn padn 0 {1f*wire*cspread}
Cwtapp tapp 0 {1f*wire*cspread}
Cwtapn tapn 0 {1f*wire*cspread}
Cwoutp outp 0 {1f*wire*cspread}
Cwoutn outn 0 {1f*wire*cspread}

* six rx_slicers as in the lane, three a bank, offsets idle
* Switch clocks with rx_clkbuf's edges, each behind 10 ohm. At the operating point, and so in
* the AC runs, bank A tracks and bank B holds, as at every instant of the lane.
Vddslice vddslice 0 {vdd}
.param ui=62.5p ckedge=14p
Vcka ckasrc 0 pulse(0 {vdd} {ui-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Vckab ckabsrc 0 pulse({vdd} 0 {ui-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Vckb ckbsrc 0 pulse({vdd} 0 {ui-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Vckbb ckbbsrc 0 pulse(0 {vdd} {ui-ckedge/2} {ckedge} {ckedge} {ui-ckedge} {2*ui})
Rcka ckasrc cka 10
Rckab ckabsrc cka_b 10
Rckb ckbsrc ckb 10
Rckbb ckbbsrc ckb_b 10
Cwcka cka 0 {1f*wire*cspread}
Cwckab cka_b 0 {1f*wire*cspread}
Cwckb ckb 0 {1f*wire*cspread}
Cwckbb ckb_b 0 {1f*wire*cspread}
* the slicers' six bias references in parallel, 50 uA each as rx_idac feeds them
Islbias vddslice slbias {300u/rspread}
xslice0 outp outn cka_b cka ioff ioff slbias slice0p slice0n vddslice 0 rx_slicer
xslice1 outp outn cka_b cka ioff ioff slbias slice1p slice1n vddslice 0 rx_slicer
xslice2 outp outn cka_b cka ioff ioff slbias slice2p slice2n vddslice 0 rx_slicer
xslice3 outp outn ckb_b ckb ioff ioff slbias slice3p slice3n vddslice 0 rx_slicer
xslice4 outp outn ckb_b ckb ioff ioff slbias slice4p slice4n vddslice 0 rx_slicer
xslice5 outp outn ckb_b ckb ioff ioff slbias slice5p slice5n vddslice 0 rx_slicer

.control
set num_threads=1

* running extremes live in the const plot, beside the supply level
setplot const
let supply = 0
let peakmin = 100
let peakmax = -100
let dcmin = 100
let dcmax = -100

* operating point at code 0
op
let const.supply = v(vddctle)
echo "vcm_v = $&v(vcm)"

* Common mode and current with the slicers clocked, line idle, code 0: means over the last
* eight clock periods, and the common mode's excursions from its mean, which are the slicers'
* clock kick.
tran 1p 1.5n 0 1p
linearize v(outp) v(outn) i(vddctle)
let cm = (v(outp) + v(outn)) / 2
let settled = cm[500,1500]
let outcm = mean(settled)
let ictle = -1000 * mean(i(vddctle)[500,1500])
let kick_down = 1000 * (outcm - vecmin(settled))
let kick_up = 1000 * (vecmax(settled) - outcm)
echo "out_cm_v = $&outcm"
echo "idd_ma = $&ictle"
echo "cm_kick_down_mv = $&kick_down"
echo "cm_kick_up_mv = $&kick_up"

* 10 MHz stands for DC, the zero is above 500 MHz at every code
foreach code 0 1 2 3 4 5 6 7
  let level0 = const.supply * ($code % 2)
  let level1 = const.supply * (floor($code / 2) % 2)
  let level2 = const.supply * (floor($code / 4) % 2)
  alter vboost0 dc = $&level0
  alter vboost1 dc = $&level1
  alter vboost2 dc = $&level2
  ac lin 800 10meg 8g
  let fromtaps = db((v(outp) - v(outn)) / (v(tapp) - v(tapn)))
  let frompads = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
  let dcgain = fromtaps[0]
  let peak = frompads[799] - frompads[0]
  echo "dc_db_c$code = $&dcgain"
  echo "peak_db_c$code = $&peak"
  let const.peakmin = (peak lt const.peakmin) * peak + (peak ge const.peakmin) * const.peakmin
  let const.peakmax = (peak gt const.peakmax) * peak + (peak le const.peakmax) * const.peakmax
  let const.dcmin = (dcgain lt const.dcmin) * dcgain + (dcgain ge const.dcmin) * const.dcmin
  let const.dcmax = (dcgain gt const.dcmax) * dcgain + (dcgain le const.dcmax) * const.dcmax
  destroy
end
echo "peak_min_db = $&const.peakmin"
echo "peak_max_db = $&const.peakmax"
echo "dc_min_db = $&const.dcmin"
echo "dc_max_db = $&const.dcmax"
rusage totalcputime
.endc
.end
