rx_slicer trip point against offset current, and the master's hold at full scale

.param cm=0.45

* clock driver, 50 ohm source into two kit inverters
.subckt slicer_dac_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
Nn2 out mid vss vss nmos_lvt l=20n nfin=8
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10
Cmid mid vss {0.15f*wire*cspread}
.ends slicer_dac_driver

* offset current in place of rx_idac, a PMOS mirror of the code current
.subckt slicer_dac_source out code vdd vss
Ndiode code code vdd vdd pmos_lvt l=20n nfin=16
Nout out code vdd vdd pmos_lvt l=20n nfin=16
.ends slicer_dac_source

* slicer with its own clock drivers, offset sources, wire loads and rx_cml2cmos loads
.subckt slicer_dac_cell inp inn ckts ckrs codep coden outp outn vdd vddck vddload vss
Rckt ckts ckti 50
Rckr ckrs ckri 50
xdrivet ckti ckt vddck vss slicer_dac_driver
xdriver ckri ckr vddck vss slicer_dac_driver
xsourcep ioffp codep vdd vss slicer_dac_source
xsourcen ioffn coden vdd vss slicer_dac_source
xdut inp inn ckt ckr ioffp ioffn slbias outp outn vdd vss rx_slicer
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
.ends slicer_dac_cell

Vdd vdd 0 {vdd}
Vddck vddck 0 {vdd}
Vddload vddload 0 {vdd}

* rspread read back for the code step
Vunit unit 0 1
Runit unit 0 {1k*rspread}

* slicer 0: master held in track by static clocks, for a first guess at DC
Rhigh vdd highs 1k
Rlow lows 0 1k
Vcm0 cm0 0 {cm}
Vsd sp0 sn0 0
Rsplitp sp0 cm0 1Meg
Rsplitn sn0 cm0 1Meg
Rin0p sp0 in0p 50
Rin0n sn0 in0n 50
Ip0 codep0 0 0
In0 coden0 0 0
x0 in0p in0n highs lows codep0 coden0 outp0 outn0 vdd vdd vddload 0 slicer_dac_cell

* switch clocks for the slicers below, master tracks while ckt is high
Vckt ckts 0 pulse({vdd} 0 62.5p 15p 15p 47.5p 125p)
Vckr ckrs 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p 125p)

* slicers 1 to 6, inputs and code currents set by the control section
Vcm cm 0 {cm}
Vp1 cm sp1 pwl(0 0 1n 0)
Vn1 cm sn1 pwl(0 0 1n 0)
Rp1 sp1 inp1 50
Rn1 sn1 inn1 50
Ip1 codep1 0 pwl(0 0 1n 0)
In1 coden1 0 0
x1 inp1 inn1 ckts ckrs codep1 coden1 outp1 outn1 vdd vddck vddload 0 slicer_dac_cell
Vp2 cm sp2 pwl(0 0 1n 0)
Vn2 cm sn2 pwl(0 0 1n 0)
Rp2 sp2 inp2 50
Rn2 sn2 inn2 50
Ip2 codep2 0 0
In2 coden2 0 0
x2 inp2 inn2 ckts ckrs codep2 coden2 outp2 outn2 vdd vddck vddload 0 slicer_dac_cell
Vp3 cm sp3 pulse(0 0 0 1p 1p 1n 2n)
Vn3 cm sn3 pulse(0 0 0 1p 1p 1n 2n)
Rp3 sp3 inp3 50
Rn3 sn3 inn3 50
Ip3 codep3 0 0
In3 coden3 0 0
x3 inp3 inn3 ckts ckrs codep3 coden3 outp3 outn3 vdd vddck vddload 0 slicer_dac_cell
Vp4 cm sp4 pwl(0 0 1n 0)
Vn4 cm sn4 pwl(0 0 1n 0)
Rp4 sp4 inp4 50
Rn4 sn4 inn4 50
Ip4 codep4 0 0
In4 coden4 0 0
x4 inp4 inn4 ckts ckrs codep4 coden4 outp4 outn4 vdd vddck vddload 0 slicer_dac_cell
Vp5 cm sp5 pwl(0 0 1n 0)
Vn5 cm sn5 pwl(0 0 1n 0)
Rp5 sp5 inp5 50
Rn5 sn5 inn5 50
Ip5 codep5 0 pwl(0 0 1n 0)
In5 coden5 0 0
x5 inp5 inn5 ckts ckrs codep5 coden5 outp5 outn5 vdd vddck vddload 0 slicer_dac_cell
Vp6 cm sp6 pwl(0 0 1n 0)
Vn6 cm sn6 pwl(0 0 1n 0)
Rp6 sp6 inp6 50
Rn6 sn6 inn6 50
Ip6 codep6 0 pwl(0 0 1n 0)
In6 coden6 0 0
x6 inp6 inn6 ckts ckrs codep6 coden6 outp6 outn6 vdd vddck vddload 0 slicer_dac_cell

.control
set num_threads=1

* DAC step and track current at code 0, kept as variables across plots
save all @n.x0.xdut.xmaster.nswitcht[ids] @n.x0.xdut.noffsetp[ids]
op
let rspread = -1/(1000*i(vunit))
let unit = 0.5u/rspread
let fullscale = 255*unit
let itrack = abs(@n.x0.xdut.xmaster.nswitcht[ids])
set unit = "$&unit"
set fullscale = "$&fullscale"
set itrack = "$&itrack"

* static code current for +133 mV, a first guess for the ramp below
alter vsd dc=0.133
dc ip0 0 200u 0.25u
let vmaster = v(x0.xdut.masterp)-v(x0.xdut.mastern)
meas dc istatic when vmaster=0 cross=1 > /dev/null
set istatic = "$&istatic"

* mirror current at full scale over the track current, input at +300 mV
alter ip0 dc=$fullscale
alter vsd dc=0.3
op
let ratio = abs(@n.x0.xdut.noffsetp[ids])/$itrack
echo "fullscale_ratio = $&ratio"
alter ip0 dc=0
alter vsd dc=0

* first run, 32 periods from 0.2 ns, 125 ps each
* 1, 5 and 6: +133 mV, ioffp ramped over 0.6 to 1.0, 1.0 to 1.4 and 1.4 to 1.8 times the static guess
* 2: full scale on ioffp, input ramped from 250 to 570 mV
* 3: full scale on ioffp, input +400 mV and 0 in turn
* 4: four codes on ioffp, input ramped from 0 to 8 mV
let istart = 0.6*$istatic
set istart = "$&istart"
let ithird = 0.4*$istatic
set ithird = "$&ithird"
let ia = 0.6*$istatic
let ib = 1.0*$istatic
let ic = 1.4*$istatic
let id = 1.8*$istatic
alter @ip1[pwl] = [ 0 $&ia 200p $&ia 4.2n $&ib ]
alter @ip5[pwl] = [ 0 $&ib 200p $&ib 4.2n $&ic ]
alter @ip6[pwl] = [ 0 $&ic 200p $&ic 4.2n $&id ]
alter @vp1[pwl] = [ 0 -0.0665 1n -0.0665 ]
alter @vn1[pwl] = [ 0 0.0665 1n 0.0665 ]
alter @vp5[pwl] = [ 0 -0.0665 1n -0.0665 ]
alter @vn5[pwl] = [ 0 0.0665 1n 0.0665 ]
alter @vp6[pwl] = [ 0 -0.0665 1n -0.0665 ]
alter @vn6[pwl] = [ 0 0.0665 1n 0.0665 ]
alter ip2 dc=$fullscale
alter @vp2[pwl] = [ 0 -0.125 200p -0.125 4.2n -0.285 ]
alter @vn2[pwl] = [ 0 0.125 200p 0.125 4.2n 0.285 ]
alter ip3 dc=$fullscale
alter @vp3[pulse] = [ 0 -0.2 115p 12.5p 12.5p 112.5p 250p ]
alter @vn3[pulse] = [ 0 0.2 115p 12.5p 12.5p 112.5p 250p ]
let ifour = 4*$unit
alter ip4 dc=$&ifour
alter @vp4[pwl] = [ 0 0 200p 0 4.2n -0.004 ]
alter @vn4[pwl] = [ 0 0 200p 0 4.2n 0.004 ]
tran 1p 4.3n

meas tran vddv avg v(vdd) from=1n to=4n > /dev/null
let half = vddv/2
set half = "$&half"
let ramp = 0*vector(32)
let input2 = 0*vector(32)
let input4 = 0*vector(32)
let decide1 = 0*vector(32)
let decide5 = 0*vector(32)
let decide6 = 0*vector(32)
let decide2 = 0*vector(32)
let decide4 = 0*vector(32)
let vo1 = v(outp1)-v(outn1)
let vo5 = v(outp5)-v(outn5)
let vo6 = v(outp6)-v(outn6)
let vo2 = v(outp2)-v(outn2)
let vo4 = v(outp4)-v(outn4)
let vi2 = v(inp2)-v(inn2)
let vi4 = v(inp4)-v(inn4)
let vm3 = v(x3.xdut.masterp)-v(x3.xdut.mastern)
let holdmin = 10
let k = 2
while k < 32
  let kk = k + 1
  meas tran edge when v(x1.ckr)=$half rise=$&kk > /dev/null
  let tread = edge + 100p
  let thold = edge + 45p
  meas tran d1 find vo1 at=$&tread > /dev/null
  meas tran d5 find vo5 at=$&tread > /dev/null
  meas tran d6 find vo6 at=$&tread > /dev/null
  meas tran d2 find vo2 at=$&tread > /dev/null
  meas tran d4 find vo4 at=$&tread > /dev/null
  meas tran i2 find vi2 at=$&edge > /dev/null
  meas tran i4 find vi4 at=$&edge > /dev/null
  meas tran h3 find vm3 at=$&thold > /dev/null
  let ramp[k] = $istart + $ithird*(edge - 200p)/4n
  let decide1[k] = d1
  let decide5[k] = d5
  let decide6[k] = d6
  let decide2[k] = d2
  let decide4[k] = d4
  let input2[k] = i2
  let input4[k] = i4
  let holdmin = min(holdmin, abs(h3))
  let k = k + 1
end
echo "hold_min_v = $&holdmin"

* first period that reads 0 on slicers 1, 5 or 6, and 1 on slicers 2 and 4
* Full scale is the last input read as 0, 10 mV steps, so it errs low.
let iflip = 0
let tripfull = 0
let tripfour = 0
let k = 3
while k < 32
  if iflip eq 0
    if decide1[k] < 0
      if decide1[k-1] > 0
        let iflip = (ramp[k-1] + ramp[k])/2
      end
    end
    if decide5[k] < 0
      if decide5[k-1] > 0
        let iflip = (ramp[k-1] + ramp[k])/2 + $ithird
      end
    end
    if decide6[k] < 0
      if decide6[k-1] > 0
        let iflip = (ramp[k-1] + ramp[k])/2 + 2*$ithird
      end
    end
  end
  if tripfull eq 0
    if decide2[k] > 0
      if decide2[k-1] < 0
        let tripfull = input2[k-1]
      end
    end
  end
  if tripfour eq 0
    if decide4[k] > 0
      if decide4[k-1] < 0
        let tripfour = (input4[k-1] + input4[k])/2
      end
    end
  end
  let k = k + 1
end
if tripfull > 0
  let fullmv = tripfull*1000
  echo "fullscale_mv = $&fullmv"
end
* A slicer that never flips leaves its figures unprinted, so their rows fail.
let missing = 0
if iflip eq 0
  echo "slicer_dac: slicers 1, 5 and 6 never flipped in the code ramp"
  let missing = missing + 1
end
if tripfour eq 0
  echo "slicer_dac: slicer 4 never flipped in the input ramp"
  let missing = missing + 1
end
let stepzero = tripfour/4*1000
if tripfour ne 0
  let perua = stepzero/($unit*1e6)
  echo "mv_per_ua = $&perua"
end
set stepzero = "$&stepzero"
set iflip = "$&iflip"
set missing = "$&missing"

* second run, 24 periods: codes next to the one found, on ioffp and on ioffn, input ramped through 133 mV
let code = floor($iflip/$unit + 0.5)
echo "code_133 = $&code"
let ilow = (code - 1)*$unit
let imid = code*$unit
let ihigh = (code + 1)*$unit
alter @ip1[pwl] = [ 0 $&ilow 1n $&ilow ]
alter ip2 dc=$&imid
alter ip3 dc=$&ihigh
alter ip4 dc=0
alter @ip5[pwl] = [ 0 0 1n 0 ]
alter @ip6[pwl] = [ 0 0 1n 0 ]
alter in4 dc=$&ilow
alter in5 dc=$&imid
alter in6 dc=$&ihigh
alter @vp1[pwl] = [ 0 -0.0635 200p -0.0635 3.2n -0.0695 ]
alter @vn1[pwl] = [ 0 0.0635 200p 0.0635 3.2n 0.0695 ]
alter @vp2[pwl] = [ 0 -0.0635 200p -0.0635 3.2n -0.0695 ]
alter @vn2[pwl] = [ 0 0.0635 200p 0.0635 3.2n 0.0695 ]
alter @vp3[pulse] = [ -0.0635 -0.0695 200p 3n 1p 1n 10n ]
alter @vn3[pulse] = [ 0.0635 0.0695 200p 3n 1p 1n 10n ]
alter @vp4[pwl] = [ 0 0.0635 200p 0.0635 3.2n 0.0695 ]
alter @vn4[pwl] = [ 0 -0.0635 200p -0.0635 3.2n -0.0695 ]
alter @vp5[pwl] = [ 0 0.0635 200p 0.0635 3.2n 0.0695 ]
alter @vn5[pwl] = [ 0 -0.0635 200p -0.0635 3.2n -0.0695 ]
alter @vp6[pwl] = [ 0 0.0635 200p 0.0635 3.2n 0.0695 ]
alter @vn6[pwl] = [ 0 -0.0635 200p -0.0635 3.2n -0.0695 ]
tran 1p 3.4n

* trip of each slicer, midway between the last sample read one way and the first read the other
let trips = 0*vector(7)
foreach s 1 2 3 4 5 6
  let vo = v(outp$s)-v(outn$s)
  let vi = v(inp$s)-v(inn$s)
  let first = 0
  let last = 0
  let k = 2
  while k < 26
    let kk = k + 1
    meas tran edge when v(x1.ckr)=$half rise=$&kk > /dev/null
    let tread = edge + 100p
    meas tran dk find vo at=$&tread > /dev/null
    meas tran ik find vi at=$&edge > /dev/null
    if k eq 2
      let first = dk
    end
    if trips[$s] eq 0
      if dk*first < 0
        let trips[$s] = (last + ik)/2
      end
    end
    let last = ik
    let k = k + 1
  end
end

let missing = $missing
foreach s 1 2 3 4 5 6
  if trips[$s] eq 0
    echo "slicer_dac: slicer $s never flipped in the input ramp through 133 mV"
    let missing = missing + 1
  end
end

* calibration keeps the code whose trip lies nearest the target
let errorp = min(abs(trips[1]-0.133), min(abs(trips[2]-0.133), abs(trips[3]-0.133)))
let errorn = min(abs(trips[4]+0.133), min(abs(trips[5]+0.133), abs(trips[6]+0.133)))
let triperror = max(errorp, errorn)*1000
let stepplus = (trips[3]-trips[1])/2*1000
let stepminus = (trips[4]-trips[6])/2*1000
let stepmv = max($stepzero, max(stepplus, stepminus))
if missing eq 0
  echo "trip_error_mv = $&triperror"
  echo "step_mv = $&stepmv"
end

rusage totalcputime
.endc
.end
