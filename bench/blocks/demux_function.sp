rx_demux 1:4 function and q delay into the logic's flip-flops, at the corner's wire load and twice it
.include demux_drivers.sp

Vddl vddl 0 {vdd}
Vddm vddm 0 {vdd}
Vddk vddk 0 {vdd}
Vddd vddd 0 {vdd}

* reads back the wire scale in force, so that the second pass can double it
Vwire wire_ref 0 {wire}
Rwire wire_ref 0 1k

* phases: 2 GHz from 50 ohm sources through kit inverters, rising edges 125 ps apart
Vs0 s0 0 pulse(0 {vdd} 100p 15p 15p 235p 500p)
Vs1 s1 0 pulse(0 {vdd} 225p 15p 15p 235p 500p)
Vs2 s2 0 pulse(0 {vdd} 350p 15p 15p 235p 500p)
Vs3 s3 0 pulse(0 {vdd} 475p 15p 15p 235p 500p)
R0 s0 g0 50
R1 s1 g1 50
R2 s2 g2 50
R3 s3 g3 50
Xk0 g0 ph0 vddk 0 demux_clock_driver
Xk1 g1 ph1 vddk 0 demux_clock_driver
Xk2 g2 ph2 vddk 0 demux_clock_driver
Xk3 g3 ph3 vddk 0 demux_clock_driver
* wire, and the clock pins of the lane's other two demultiplexers: five flops on ph0, one on the others
C0 ph0 0 {1f*wire*cspread + 3.6f*cspread}
C1 ph1 0 {1f*wire*cspread + 0.72f*cspread}
C2 ph2 0 {1f*wire*cspread + 0.72f*cspread}
C3 ph3 0 {1f*wire*cspread + 0.72f*cspread}

* pattern with mid-bit edges: words 1101 0010 1000 1011, so every q toggles at the second
* word and no two q columns are alike
Vsf sf 0 pwl(0 {vdd} 287.5p {vdd} 302.5p 0 412.5p 0 427.5p {vdd} 537.5p {vdd} 552.5p 0 787.5p 0 802.5p {vdd}
+ 912.5p {vdd} 927.5p 0 1037.5p 0 1052.5p {vdd} 1162.5p {vdd} 1177.5p 0 1537.5p 0 1552.5p {vdd} 1662.5p {vdd}
+ 1677.5p 0 1787.5p 0 1802.5p {vdd})
Rsf sf gf 50
Xdf gf d vddd 0 demux_data_driver
Cd d 0 {1f*wire*cspread}

Xdut d ph0 ph1 ph2 ph3 q0 q1 q2 q3 vddm 0 rx_demux

* the logic's flip-flops, clocked from ph2 as clk2g is
Xl0 q0 ph2 vddl 0 demux_q_load
Xl1 q1 ph2 vddl 0 demux_q_load
Xl2 q2 ph2 vddl 0 demux_q_load
Xl3 q3 ph2 vddl 0 demux_q_load

.control
* results that outlive each run are kept in the constant plot
setplot const
let wire0 = vector(2)
let fails = vector(2)
let qdelay = vector(4)
compose word values 1 1 0 1 0 0 1 0 1 0 0 0 1 0 1 1

foreach wmul 1 2
  if $wmul = 2
    let wtwice = 2*wire0[0]
    alterparam wire = $&wtwice
    reset
  end
  * uic: the dynamic flip-flops and the kit's cell leave ngspice no operating point. At a 2 ps
  * maximum step the outputs still land 0.05 ps from where they do at 1 ps (ss_hot).
  tran 1p 2.4n 0 2p uic
  if $wmul = 1
    let wire0[0] = v(wire_ref)[0]
  end
  let half = v(vddl)[0]/2

  * each word sampled 250 ps after the ph0 edge that retimes it
  let fails[0] = 0
  let n = 0
  foreach m 2 3 4 5
    meas tran edge when v(ph0)=$&half rise=$m td=60p
    let probe = edge + 250e-12
    foreach j 0 1 2 3
      meas tran level find v(q$j) at=$&probe
      let fails[0] = fails[0] + abs((level gt half) - word[n])
      let n = n + 1
    end
  end

  * mean power over the last three words
  meas tran supply avg i(Vddm) from=624p to=2124p
  let power = -supply*v(vddm)[0]

  * q delay after the ph0 edge that brings in the second word
  meas tran edge when v(ph0)=$&half rise=3 td=60p
  foreach j 0 1 2 3
    meas tran out when v(q$j)=$&half cross=1 td=$&edge
    let qdelay[$j] = out - edge
  end

  if $wmul = 1
    let function_errors = fails[0]
    let q_delay_ps = 1e12*vecmax(qdelay)
    let q_skew_ps = 1e12*(vecmax(qdelay) - vecmin(qdelay))
    let power_uw = 1e6*power
    print function_errors q_delay_ps q_skew_ps power_uw
  else
    let function_errors_w2 = fails[0]
    let q_delay_w2_ps = 1e12*vecmax(qdelay)
    let power_w2_uw = 1e6*power
    let wire_w2 = v(wire_ref)[0]
    print function_errors_w2 q_delay_w2_ps power_w2_uw wire_w2
  end
end
rusage totalcputime
.endc
.end
