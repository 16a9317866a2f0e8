idac_r10: rx_slicer trip point against rx_idac codes

.param cm=0.45

* clock driver, 50 ohm source into two kit inverters
* 8 and 10 fins give edges of about 14 ps (10 to 90 %) into the slicer's switches at tt
.subckt idac_r10_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
Nn2 out mid vss vss nmos_lvt l=20n nfin=8
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10
Cmid mid vss {0.15f*wire*cspread}
.ends idac_r10_driver

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference, 50 uA over the on-die resistor, with a 1 Meg source resistance
Iref vbench iref {50u/rspread}
Rrefshunt vbench iref 1meg

* DAC 0 codes, static logic levels through 1 kohm; the other DACs stay at code 0
Vc0b0 c0b0src 0 0
Vc0b1 c0b1src 0 0
Vc0b2 c0b2src 0 0
Vc0b3 c0b3src 0 0
Vc0b4 c0b4src 0 0
Vc0b5 c0b5src 0 0
Vc0b6 c0b6src 0 0
Vc0b7 c0b7src 0 0
Vc0s c0ssrc 0 0
Rc0b0 c0b0src code0b0 1k
Rc0b1 c0b1src code0b1 1k
Rc0b2 c0b2src code0b2 1k
Rc0b3 c0b3src code0b3 1k
Rc0b4 c0b4src code0b4 1k
Rc0b5 c0b5src code0b5 1k
Rc0b6 c0b6src code0b6 1k
Rc0b7 c0b7src code0b7 1k
Rc0s c0ssrc code0s 1k
Rcodeoff codeoff 0 1k

xidac iref
+ code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s
+ codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff
+ codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff
+ codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff
+ codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff
+ codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff codeoff
+ ioffp0 ioffn0 ioffp1 ioffn1 ioffp2 ioffn2 ioffp3 ioffn3 ioffp4 ioffn4 ioffp5 ioffn5
+ ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5 vdd 0 rx_idac

* unused outputs held where the other slicers' and blocks' diodes would sit
Vrest rest 0 0.35
Vp1 ioffp1 rest 0
Vn1 ioffn1 rest 0
Vp2 ioffp2 rest 0
Vn2 ioffn2 rest 0
Vp3 ioffp3 rest 0
Vn3 ioffn3 rest 0
Vp4 ioffp4 rest 0
Vn4 ioffn4 rest 0
Vp5 ioffp5 rest 0
Vn5 ioffn5 rest 0
Vbctle ibctle rest 0
Vbclk ibclk rest 0
Vbc2c2 ibc2c2 rest 0
Vbc2c3 ibc2c3 rest 0
Vbc2c4 ibc2c4 rest 0
Vbc2c5 ibc2c5 rest 0

* switch clocks, the master tracks while ckt is high and decides as ckr rises
Vckt ckts 0 pulse({vdd} 0 62.5p 15p 15p 47.5p 125p)
Vckr ckrs 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p 125p)
Rckt ckts ckti 50
Rckr ckrs ckri 50
xdrivet ckti ckt vdd 0 idac_r10_driver
xdriver ckri ckr vdd 0 idac_r10_driver

* input, a differential step held for each search point
Vcm cm 0 {cm}
Vdiff sp sn 0
Rsplitp sp cm 1meg
Rsplitn sn cm 1meg
Rinp sp inp 50
Rinn sn inn 50

* slicer 0 with its rx_cml2cmos loads, biased from the DAC's own outputs
xslicer inp inn ckt ckr ioffp0 ioffn0 outp outn vdd 0 rx_slicer
xloadp outp outn qp ibc2c0 vdd 0 rx_cml2cmos
xloadn outn outp qn ibc2c1 vdd 0 rx_cml2cmos

* wire load on the ports
Cinp inp 0 {1f*wire*cspread}
Cinn inn 0 {1f*wire*cspread}
Cckt ckt 0 {1f*wire*cspread}
Cckr ckr 0 {1f*wire*cspread}
Cioffp ioffp0 0 {1f*wire*cspread}
Cioffn ioffn0 0 {1f*wire*cspread}
Coutp outp 0 {1f*wire*cspread}
Coutn outn 0 {1f*wire*cspread}
Cqp qp 0 {1f*wire*cspread}
Cqn qn 0 {1f*wire*cspread}
Cbc2c0 ibc2c0 0 {1f*wire*cspread}
Cbc2c1 ibc2c1 0 {1f*wire*cspread}
Ciref iref 0 {1f*wire*cspread}

.control
set num_threads=1
option noopiter

op
let high = v(vdd)
let half = v(vdd)/2
set high = "$&high"
set half = "$&half"
destroy all

* Six trip points: codes 0 and 16, 128 and 144, and full scale with either sign. Each is
* found by regula falsi (Illinois) on the master difference sampled as ckr rises for the
* second time, about 200 ps after the operating point, so the first decision has been made and
* the master has tracked once from a held state. A bracket that doesn't hold voids the run.
set valid = 1
foreach point 1 2 3 4 5 6
  if $point eq 1
    set code = 0
    set sign = 0
    set lower = -0.01
    set upper = 0.01
  end
  if $point eq 2
    set code = 16
    set sign = 0
    let lower = $trip1 - 0.005
    let upper = $trip1 + 0.06
    set lower = "$&lower"
    set upper = "$&upper"
  end
  if $point eq 3
    set code = 128
    set sign = 0
    set lower = 0
    set upper = 0.6
  end
  if $point eq 4
    set code = 144
    set sign = 0
    let lower = $trip3 - 0.005
    let upper = $trip3 + 0.08
    set lower = "$&lower"
    set upper = "$&upper"
  end
  if $point eq 5
    set code = 255
    set sign = 0
    let lower = $trip4 - 0.005
    set lower = "$&lower"
    set upper = 0.8
  end
  if $point eq 6
    set code = 255
    set sign = 1
    set lower = -0.8
    let upper = $trip1 + 0.01
    set upper = "$&upper"
  end
  let bit = floor($code/1) - 2*floor($code/2)
  if bit gt 0.5
    alter vc0b0 dc = $high
  else
    alter vc0b0 dc = 0
  end
  let bit = floor($code/2) - 2*floor($code/4)
  if bit gt 0.5
    alter vc0b1 dc = $high
  else
    alter vc0b1 dc = 0
  end
  let bit = floor($code/4) - 2*floor($code/8)
  if bit gt 0.5
    alter vc0b2 dc = $high
  else
    alter vc0b2 dc = 0
  end
  let bit = floor($code/8) - 2*floor($code/16)
  if bit gt 0.5
    alter vc0b3 dc = $high
  else
    alter vc0b3 dc = 0
  end
  let bit = floor($code/16) - 2*floor($code/32)
  if bit gt 0.5
    alter vc0b4 dc = $high
  else
    alter vc0b4 dc = 0
  end
  let bit = floor($code/32) - 2*floor($code/64)
  if bit gt 0.5
    alter vc0b5 dc = $high
  else
    alter vc0b5 dc = 0
  end
  let bit = floor($code/64) - 2*floor($code/128)
  if bit gt 0.5
    alter vc0b6 dc = $high
  else
    alter vc0b6 dc = 0
  end
  let bit = floor($code/128) - 2*floor($code/256)
  if bit gt 0.5
    alter vc0b7 dc = $high
  else
    alter vc0b7 dc = 0
  end
  if $sign eq 1
    alter vc0s dc = $high
  else
    alter vc0s dc = 0
  end
  set retained = 0
  set iteration = 0
  set bracket = 1
  repeat 6
    if $iteration eq 0
      set input = $lower
    end
    if $iteration eq 1
      set input = $upper
    end
    if $iteration ge 2
      let input = ($lower*$fupper - $upper*$flower)/($fupper - $flower)
      set input = "$&input"
    end
    alter vdiff dc = $input
    tran 1p 240p
    let master = v(xslicer.masterp) - v(xslicer.mastern)
    let edge = (time gt 150p)*(v(ckr) gt $half)
    let after = length(edge) - mean(edge)*length(edge)
    if after ge length(edge)
      set valid = 0
      let after = length(edge) - 1
    end
    set after = "$&after"
    let before = $after - 1
    set before = "$&before"
    let fraction = ($half - v(ckr)[$before])/(v(ckr)[$after] - v(ckr)[$before])
    let sample = master[$before] + fraction*(master[$after] - master[$before])
    set sample = "$&sample"
    destroy all
    if $iteration eq 0
      set flower = $sample
    end
    if $iteration eq 1
      set fupper = $sample
      if $flower ge 0
        set bracket = 0
      end
      if $fupper le 0
        set bracket = 0
      end
    end
    if $bracket eq 0
      break
    end
    if $iteration ge 2
      if $sample lt 0
        set lower = $input
        set flower = $sample
        if $retained eq 1
          let halved = $fupper/2
          set fupper = "$&halved"
        end
        set retained = 1
      else
        set upper = $input
        set fupper = $sample
        if $retained eq -1
          let halved = $flower/2
          set flower = "$&halved"
        end
        set retained = -1
      end
    end
    let next = $iteration + 1
    set iteration = "$&next"
  end
  * Full scale may lie beyond the 0.8 V search limit, where the track pair has run out of
  * range; the limit then stands as a lower bound on full scale.
  if $bracket eq 1
    let trip = ($lower*$fupper - $upper*$flower)/($fupper - $flower)
    set trip$point = "$&trip"
  else
    set bound = 0
    if $point eq 5
      if $flower lt 0
        set bound = 1
        set trip5 = $upper
      end
    end
    if $point eq 6
      if $fupper gt 0
        set bound = 1
        set trip6 = $lower
      end
    end
    if $bound eq 0
      set valid = 0
    end
  end
end

* output node under the switching load
* Full scale towards ioffp0 for three periods with the input at 0. The pin ripple is taken
* over the third period. The settling time runs from ckt rising
* through vdd/2 to the last time the slicer's offset mirror current lies outside 5 % of its
* value 10 ps before ckt falls through vdd/2, where the switch starts to turn off.
alter vc0s dc = 0
alter vdiff dc = 0
save all @n.xslicer.noffsetp[ids]
tran 1p 375p
let window = time gt 250p
let first = length(window) - mean(window)*length(window)
let last = length(window) - 1
set first = "$&first"
set last = "$&last"
let pin = v(ioffp0)[$first,$last]
let pinripple = 1000*(vecmax(pin) - vecmin(pin))
let index = vector(length(time))
let rising = (time gt 250p)*(v(ckt) gt $half)
let start = vecmin(index + (1 - rising)*length(time))
set start = "$&start"
let trackstart = time[$start]
let falling = (time gt trackstart)*(v(ckt) lt $half)
let stop = vecmin(index + (1 - falling)*length(time))
if stop ge length(falling)
  set valid = 0
  let stop = length(falling) - 1
end
set stop = "$&stop"
let lateend = time gt (time[$stop] - 10p)
let lateindex = length(lateend) - mean(lateend)*length(lateend)
set lateindex = "$&lateindex"
let mirror = @n.xslicer.noffsetp[ids]
let final = mirror[$lateindex]
let outside = (time ge trackstart)*(time le (time[$stop] - 10p))*(abs(mirror - final) gt 0.05*abs(final))
let lastout = vecmax(outside*index)
set lastout = "$&lastout"
let settle = 1e12*(time[$lastout] - trackstart)
set pinripple = "$&pinripple"
set settle = "$&settle"
destroy all

* figures
let offset = 1000*$trip1
let fullp = 1000*($trip5 - $trip1)
let fulln = 1000*($trip1 - $trip6)
let full = fullp
if fulln lt fullp
  let full = fulln
end
let steplow = 1000*($trip2 - $trip1)/16
let stepmid = 1000*($trip4 - $trip3)/16
let step = steplow
if stepmid gt steplow
  let step = stepmid
end
let midtrip = 1000*($trip3 - $trip1)
if $valid eq 1
  echo "trip_zero_mv = $&offset"
  echo "trip_128_mv = $&midtrip"
  echo "fs_p_mv = $&fullp"
  echo "fs_n_mv = $&fulln"
  echo "fs_mv = $&full"
  echo "step_low_mv = $&steplow"
  echo "step_mid_mv = $&stepmid"
  echo "step_mv = $&step"
  echo "pin_ripple_mv = $pinripple"
  echo "mirror_settle_ps = $settle"
else
  echo "idac_r10: a search lost its bracket, no figures"
end
rusage totalcputime
.endc
.end
