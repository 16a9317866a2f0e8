* term_rl: differential return loss at the pads, CTLE on the taps

* 50 ohm per side port, AC-coupled like the lane's transmitter
Vportp portp 0 dc 0 ac 0.5
Vportn portn 0 dc 0 ac -0.5
Rportp portp coupp 50
Rportn portn coupn 50
Ccoupp coupp padp 10n
Ccoupn coupn padn 10n

Vdd vdd 0 {vdd}
xterm padp padn tapp tapn vcm vdd 0 rx_term
xctle tapp tapn outp outn 0 0 0 ibias vdd 0 rx_ctle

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

.control
set num_threads=1
ac lin 800 10meg 8g

* reflection from the differential input impedance
let iport = (v(portp) - v(coupp)) / 50
let zdiff = (v(padp) - v(padn)) / iport
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -db(gamma)
let rlmin = vecmin(rl)
let rl8 = rl[799]
echo "rl_min_db = $&rlmin"
echo "rl_8g_db = $&rl8"

op
echo "vcm_v = $&v(vcm)"
rusage totalcputime
.endc
.end
