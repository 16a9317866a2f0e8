rx_slicer characterisation: swing, regeneration, aperture, current and delay

.param period=125p cm=0.45

* clock driver, 50 ohm source into two kit inverters
.subckt slicer_char_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
Nn2 out mid vss vss nmos_lvt l=20n nfin=8
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10
Cmid mid vss {0.15f*wire*cspread}
.ends slicer_char_driver

* one slicer with its clock drivers, wire loads and rx_cml2cmos loads
.subckt slicer_char_cell inp inn ckts ckrs outp outn vdd vddck vddload vss
Rckt ckts ckti 50
Rckr ckrs ckri 50
xdrivet ckti ckt vddck vss slicer_char_driver
xdriver ckri ckr vddck vss slicer_char_driver
xdut inp inn ckt ckr ioffp ioffn slbias outp outn vdd vss rx_slicer
* slicer and rx_cml2cmos biases from current sources, rx_idac is not in this testbench
Islbias vss slbias {50u/rspread}
Rslbias slbias vss 1Meg
Ibias vss ibias {50u/rspread}
Rbias ibias vss 1Meg
xloadp outp outn qp ibias vddload vss rx_cml2cmos
xloadn outn outp qn ibias vddload vss rx_cml2cmos
Cinp inp vss {1f*wire*cspread}
Cinn inn vss {1f*wire*cspread}
Cckt ckt vss {1f*wire*cspread}
Cckr ckr vss {1f*wire*cspread}
Cioffp ioffp vss {1f*wire*cspread}
Cioffn ioffn vss {1f*wire*cspread}
Cslbias slbias vss {1f*wire*cspread}
Coutp outp vss {1f*wire*cspread}
Coutn outn vss {1f*wire*cspread}
Cqp qp vss {1f*wire*cspread}
Cqn qn vss {1f*wire*cspread}
.ends slicer_char_cell

* supplies, the toggling slicer's own apart from its clock drivers and loads
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vddd vddd 0 {vdd}
Vddck vddck 0 {vdd}
Vddload vddload 0 {vdd}

* switch clocks, master tracks while ckt is high and decides as ckr rises
Vckt ckts 0 pulse({vdd} 0 62.5p 15p 15p 47.5p {period})
Vckr ckrs 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p {period})

* slicer a: +-20 mV, a new sign each period
Vcma cma 0 {cm}
Vap cma sap pulse(10m -10m 115p 12.5p 12.5p 112.5p 250p)
Van cma san pulse(-10m 10m 115p 12.5p 12.5p 112.5p 250p)
Rap sap ap 50
Ran san an 50
xa ap an ckts ckrs outpa outna vdda vddck vddload 0 slicer_char_cell

* slicer b: steps from -10 mV to +10 mV, 2.5 ps later in each period than in the last
Vcmb cmb 0 {cm}
Vbp cmb sbp pulse(5m -5m 291.75p 12.5p 12.5p 50p 127.5p)
Vbn cmb sbn pulse(-5m 5m 291.75p 12.5p 12.5p 50p 127.5p)
Rbp sbp bp 50
Rbn sbn bn 50
xb bp bn ckts ckrs outpb outnb vddb vddck vddload 0 slicer_char_cell

* slicers c and d: +1 mV and +10 mV held, for the regeneration time constant
Vcp cp 0 {cm+0.5m}
Vcn cn 0 {cm-0.5m}
xc cp cn ckts ckrs outpc outnc vddc vddck vddload 0 slicer_char_cell
Vdp dp 0 {cm+5m}
Vdn dn 0 {cm-5m}
xd dp dn ckts ckrs outpd outnd vddd vddck vddload 0 slicer_char_cell

* slicer e: +8 mV held, the level that marks 10 and 90 % of the aperture
Vep ep 0 {cm+4m}
Ven en 0 {cm-4m}
xe ep en ckts ckrs outpe outne vddd vddck vddload 0 slicer_char_cell

* latches held at the balance point for the loop gain, regeneration on and off
Vlcm lcm 0 {cm}
Rlinp lcm linp 50
Rlinn lcm linn 50
Rhigh vddd lhigh 1k
Ilbias 0 lbias {50u/rspread}
Rlbias lbias 0 1Meg
xlbias lbias 0 rx_slicer_bias
xon linp linn llow lhigh onp onn ontail lbias vddd 0 rx_slicer_latch
xoff linp linn llow llow offp offn offtail lbias vddd 0 rx_slicer_latch
Rtlow llow 0 1k
Ion onn onp dc 0 ac 1u
Ioff offn offp dc 0 ac 1u
xslon linp linn llow lhigh sonp sonn sontail lbias vddd 0 rx_slicer_slave
xsloff linp linn llow llow soffp soffn sofftail lbias vddd 0 rx_slicer_slave
Ison sonn sonp dc 0 ac 1u
Isoff soffn soffp dc 0 ac 1u

.control
set num_threads=1

* loop gain from the differential impedance at the balance point
ac lin 1 1meg 1meg
let zon = real(v(onp)-v(onn))
let zoff = real(v(offp)-v(offn))
let zson = real(v(sonp)-v(sonn))
let zsoff = real(v(soffp)-v(soffn))
let gainmaster = 1 - zoff/zon
let gainslave = 1 - zsoff/zson
let loopgain = min(gainmaster, gainslave)
echo "loop_gain = $&loopgain"

tran 0.5p 3.4n

meas tran vddv avg v(vdda) from=0.5n to=2n > /dev/null
let half = vddv/2

* ckr edge at the pins, 10 to 90 %
let lo = vddv*0.1
let hi = vddv*0.9
meas tran ck10 when v(xa.ckr)=$&lo rise=3 > /dev/null
meas tran ck90 when v(xa.ckr)=$&hi rise=3 > /dev/null
let clockedge = (ck90-ck10)*1e12
echo "clock_rise_ps = $&clockedge"

* swing, common mode and clock to output delay on slicer a, periods 4 to 7
let vo = v(outpa)-v(outna)
let worstswing = 10
let worstdelay = 0
let k = 4
while k < 8
  let kk = k + 1
  meas tran edge when v(xa.ckr)=$&half rise=$&kk > /dev/null
  meas tran cross when vo=0 cross=1 from=$&edge > /dev/null
  let delay = (cross-edge)*1e12
  let worstdelay = max(worstdelay, delay)
  let tlate = edge + 100p
  meas tran vlate find vo at=$&tlate > /dev/null
  let tnext = edge + 225p
  meas tran vnext find vo at=$&tnext > /dev/null
  let swing = abs(vlate - vnext)
  let worstswing = min(worstswing, swing)
  let k = k + 1
end
echo "swing_vppd = $&worstswing"
echo "delay_ps = $&worstdelay"

* slave outputs above vdd, the charge of the switch hand-over, 0 when they stay below it
meas tran peakp max v(outpa) from=0.5n to=2n > /dev/null
meas tran peakn max v(outna) from=0.5n to=2n > /dev/null
let slavepeak = max(0, (max(peakp, peakn) - vddv)*1000)
echo "slave_peak_mv = $&slavepeak"

let outmid = (v(outpa)+v(outna))/2
meas tran outcm avg outmid from=0.5n to=2n > /dev/null
echo "out_cm_v = $&outcm"

* mean supply current over twelve periods
meas tran isupply avg i(vdda) from=0.5n to=2n > /dev/null
let currentma = -isupply*1e3
echo "current_ma = $&currentma"

* regeneration time constant from the master's delay to 100 mV at +1 and +10 mV
let vmc = v(xc.xdut.masterp)-v(xc.xdut.mastern)
let vmd = v(xd.xdut.masterp)-v(xd.xdut.mastern)
meas tran edge when v(xc.ckr)=$&half rise=12 > /dev/null
meas tran tone when vmc=0.1 rise=1 from=$&edge > /dev/null
meas tran tten when vmd=0.1 rise=1 from=$&edge > /dev/null
let taups = (tone-tten)/ln(10)*1e12
echo "tau_ps = $&taups"

* aperture: slicer b's step timing against its master at the time slicer e reaches 100 mV
let vmb = v(xb.xdut.masterp)-v(xb.xdut.mastern)
let vbin = v(bp)-v(bn)
let vme = v(xe.xdut.masterp)-v(xe.xdut.mastern)
meas tran edge when v(xe.ckr)=$&half rise=12 > /dev/null
meas tran tref when vme=0.1 rise=1 from=$&edge > /dev/null
let lookafter = tref - edge
let stepat = vector(24)
let upper = vector(24)
let lower = vector(24)
let j = 0
while j < 24
  let kk = j + 3
  let jj = j + 1
  meas tran edge when v(xb.ckr)=$&half rise=$&kk > /dev/null
  meas tran step when vbin=0 rise=$&jj > /dev/null
  let tlook = edge + lookafter
  meas tran vlook find vmb at=$&tlook > /dev/null
  let stepat[j] = step - edge
  let upper[j] = vlook - 0.1
  let lower[j] = -vlook - 0.1
  let j = j + 1
end
let t90 = 1
let t10 = 1
let j = 0
while j < 23
  let a = upper[j]
  let b = upper[j+1]
  let sa = stepat[j]
  let sb = stepat[j+1]
  if a >= 0
    if b < 0
      let t90 = sa + (sb-sa)*a/(a-b)
    end
  end
  let a = lower[j]
  let b = lower[j+1]
  if a < 0
    if b >= 0
      let t10 = sa + (sb-sa)*a/(a-b)
    end
  end
  let j = j + 1
end
* The 10 ps input edge widens the measured window, and is taken out in quadrature.
if t90 < 1
  if t10 < 1
    let apertureraw = (t10-t90)*1e12
    let apertureps = sqrt(apertureraw^2 - 100)
    echo "aperture_raw_ps = $&apertureraw"
    echo "aperture_ps = $&apertureps"
  end
end

rusage totalcputime
.endc
.end
