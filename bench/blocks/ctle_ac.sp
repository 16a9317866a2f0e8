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

* six rx_slicer inputs per output, clocks held in track (the heavier input load), offsets idle
Vddslice vddslice 0 {vdd}
Vtrack tracksrc 0 {vdd}
Rtrack tracksrc track 1k
Vregen regensrc 0 0
* the slicers' six bias references in parallel, 50 uA each as rx_idac feeds them
Islbias vddslice slbias {300u/rspread}
Rregen regensrc regen 1k
xslice0 outp outn track regen ioff ioff slbias slice0p slice0n vddslice 0 rx_slicer
xslice1 outp outn track regen ioff ioff slbias slice1p slice1n vddslice 0 rx_slicer
xslice2 outp outn track regen ioff ioff slbias slice2p slice2n vddslice 0 rx_slicer
xslice3 outp outn track regen ioff ioff slbias slice3p slice3n vddslice 0 rx_slicer
xslice4 outp outn track regen ioff ioff slbias slice4p slice4n vddslice 0 rx_slicer
xslice5 outp outn track regen ioff ioff slbias slice5p slice5n vddslice 0 rx_slicer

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
let outcm = (v(outp) + v(outn)) / 2
let ictle = -i(vddctle) * 1000
echo "out_cm_v = $&outcm"
echo "idd_ma = $&ictle"
echo "vcm_v = $&v(vcm)"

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
