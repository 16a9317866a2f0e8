rx_demux capture flop setup and hold at the corner's wire load and twice it
.include demux_drivers.sp

Vddl vddl 0 {vdd}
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
* wire, and the clock pins of the lane's third demultiplexer: five flops on ph0, one on the others
C0 ph0 0 {1f*wire*cspread + 1.8f*cspread}
C1 ph1 0 {1f*wire*cspread + 0.36f*cspread}
C2 ph2 0 {1f*wire*cspread + 0.36f*cspread}
C3 ph3 0 {1f*wire*cspread + 0.36f*cspread}

* setup data: period 0 mid-bit (0 1 0 1 captured), period 1 edges tsu before each phase (1 0 1 0)
.param tsu=62.5p thd=62.5p
Vss ss 0 pwl(0 0 162.5p 0 177.5p {vdd} 287.5p {vdd} 302.5p 0 412.5p 0 427.5p {vdd} 537.5p {vdd} 552.5p 0
+ {600p-tsu} 0 {615p-tsu} {vdd} {725p-tsu} {vdd} {740p-tsu} 0 {850p-tsu} 0 {865p-tsu} {vdd} {975p-tsu} {vdd} {990p-tsu} 0)
Rss ss gs 50
Xds gs ds vddd 0 demux_data_driver
Cds ds 0 {1f*wire*cspread}

* hold data: period 0 mid-bit (0 1 0 1), period 1 edges thd after each phase (1 0 1 0 captured)
Vsh sh 0 pwl(0 0 162.5p 0 177.5p {vdd} 287.5p {vdd} 302.5p 0 412.5p 0 427.5p {vdd}
+ {600p+thd} {vdd} {615p+thd} 0 {725p+thd} 0 {740p+thd} {vdd} {850p+thd} {vdd} {865p+thd} 0 {975p+thd} 0 {990p+thd} {vdd})
Rsh sh gh 50
Xdh gh dh vddd 0 demux_data_driver
Cdh dh 0 {1f*wire*cspread}

* two devices share the phases, each q with its wire
Xsetup ds ph0 ph1 ph2 ph3 u0 u1 u2 u3 vddl 0 rx_demux
Xhold dh ph0 ph1 ph2 ph3 h0 h1 h2 h3 vddl 0 rx_demux
Cu0 u0 0 {1f*wire*cspread}
Cu1 u1 0 {1f*wire*cspread}
Cu2 u2 0 {1f*wire*cspread}
Cu3 u3 0 {1f*wire*cspread}
Ch0 h0 0 {1f*wire*cspread}
Ch1 h1 0 {1f*wire*cspread}
Ch2 h2 0 {1f*wire*cspread}
Ch3 h3 0 {1f*wire*cspread}

.control
* results that outlive each run are kept in the constant plot
setplot const
let wire0 = vector(2)
let kick = vector(4)
let latest = vector(8)
let bound = vector(4)
let need = vector(2)
let arrival = vector(3)
compose want values 1 0 1 0

foreach wmul 1 2
  alterparam tsu = 62.5e-12
  alterparam thd = 62.5e-12
  if $wmul = 2
    let wtwice = 2*wire0[0]
    alterparam wire = $&wtwice
  end

  * reference run with every data edge mid-bit, long enough for r0's input to fall after the
  * third ph0 edge with doubled wire at ss_hot
  reset
  * uic: the dynamic flip-flops leave ngspice no operating point
  tran 1p 1.3n uic
  if $wmul = 1
    let wire0[0] = v(wire_ref)[0]
  end
  let half = v(vddl)[0]/2

  * phase edges at the pins in period 1, and the latest output crossing allowed in the
  * search: clock-to-output of the reference run plus 10 %
  foreach j 0 1 2 3
    meas tran edge when v(ph$j)=$&half rise=2 td=60p
    let kick[$j] = edge
    meas tran out when v(xsetup.c$j)=$&half cross=1 td=$&edge
    let latest[$j] = edge + 1.1*(out - edge)
    meas tran out when v(xhold.c$j)=$&half cross=1 td=$&edge
    let latest[$j + 4] = edge + 1.1*(out - edge)
  end

  * Retiming flop r0 takes c0 on the same ph0 edge that changes c0, so c0's change must reach
  * r0's input later than r0's hold time. Arrival at that input after the second ph0 edge,
  * rising in both devices, and falling in the setup device after the third. A failed meas
  * keeps its old value, so out is cleared first and a missing crossing fails the row.
  meas tran edge when v(ph0)=$&half rise=2 td=60p
  let out = 0
  meas tran out when v(xsetup.r0d)=$&half cross=1 td=$&edge
  let arrival[0] = out - edge
  let out = 0
  meas tran out when v(xhold.r0d)=$&half cross=1 td=$&edge
  let arrival[1] = out - edge
  meas tran edge when v(ph0)=$&half rise=3 td=60p
  let out = 0
  meas tran out when v(xsetup.r0d)=$&half cross=1 td=$&edge
  let arrival[2] = out - edge

  * bisection of the data edge against the clock edges of period 1
  let bound[0] = -10e-12
  let bound[1] = 40e-12
  let bound[2] = -10e-12
  let bound[3] = 40e-12
  let need[0] = 62.5e-12
  let need[1] = 62.5e-12
  repeat 6
    let trial_setup = (bound[0] + bound[1])/2
    let trial_hold = (bound[2] + bound[3])/2
    alterparam tsu = $&trial_setup
    alterparam thd = $&trial_hold
    reset
    tran 1p 1.15n uic
    let half = v(vddl)[0]/2
    let setup_ok = 1
    let hold_ok = 1
    meas tran data0 when v(ds)=$&half cross=5 td=60p
    meas tran data1 when v(ds)=$&half cross=6 td=60p
    meas tran data2 when v(ds)=$&half cross=7 td=60p
    meas tran data3 when v(ds)=$&half cross=8 td=60p
    compose setup_edge values $&data0 $&data1 $&data2 $&data3
    meas tran data0 when v(dh)=$&half cross=4 td=60p
    meas tran data1 when v(dh)=$&half cross=5 td=60p
    meas tran data2 when v(dh)=$&half cross=6 td=60p
    meas tran data3 when v(dh)=$&half cross=7 td=60p
    compose hold_edge values $&data0 $&data1 $&data2 $&data3
    let setup_pin = vecmax(kick - setup_edge)
    let hold_pin = vecmax(hold_edge - kick)
    foreach j 0 1 2 3
      let probe = latest[$j]
      meas tran level find v(xsetup.c$j) at=$&probe
      let setup_ok = setup_ok*(1 - abs((level gt half) - want[$j]))
      let probe = latest[$j + 4]
      meas tran level find v(xhold.c$j) at=$&probe
      let hold_ok = hold_ok*(1 - abs((level gt half) - want[$j]))
    end
    if setup_ok
      let bound[1] = (bound[0] + bound[1])/2
      let need[0] = setup_pin
    else
      let bound[0] = (bound[0] + bound[1])/2
    end
    if hold_ok
      let bound[3] = (bound[2] + bound[3])/2
      let need[1] = hold_pin
    else
      let bound[2] = (bound[2] + bound[3])/2
    end
  end

  if $wmul = 1
    let setup_ps = 1e12*need[0]
    let hold_ps = 1e12*need[1]
    let retime_arrival_ps = 1e12*vecmin(arrival)
    let retime_hold_ps = 1e12*(vecmin(arrival) - need[1])
    print setup_ps hold_ps retime_arrival_ps retime_hold_ps
  else
    let setup_w2_ps = 1e12*need[0]
    let hold_w2_ps = 1e12*need[1]
    let retime_hold_w2_ps = 1e12*(vecmin(arrival) - need[1])
    let wire_w2 = v(wire_ref)[0]
    print setup_w2_ps hold_w2_ps retime_hold_w2_ps wire_w2
  end
end
rusage totalcputime
.endc
.end
