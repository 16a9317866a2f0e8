rx_cml2cmos characterisation at 8 Gb/s
.include demux_drivers.sp

* reads back the wire scale in force, so that the second pass can double it
Vwire wire_ref 0 {wire}
Rwire wire_ref 0 1k

Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}

* bias reference until rx_idac is in place
Iba 0 iba {50u/rspread}
Rba iba 0 1Meg
Ibb 0 ibb {50u/rspread}
Rbb ibb 0 1Meg

* bits 0101 0101 0000000 1111111 0 1 000 111 0 from 100 ps, 125 ps each, 15 ps edges
.param ahi={vdd} alo={vdd-0.2} bhi=0.55 blo=0.35
Vap sap 0 pwl(0 {alo} 217.5p {alo} 232.5p {ahi} 342.5p {ahi} 357.5p {alo} 467.5p {alo} 482.5p {ahi} 592.5p {ahi} 607.5p {alo} 717.5p {alo} 732.5p {ahi} 842.5p {ahi} 857.5p {alo} 967.5p {alo} 982.5p {ahi} 1092.5p {ahi} 1107.5p {alo} 1967.5p {alo} 1982.5p {ahi} 2842.5p {ahi} 2857.5p {alo} 2967.5p {alo} 2982.5p {ahi} 3092.5p {ahi} 3107.5p {alo} 3467.5p {alo} 3482.5p {ahi} 3842.5p {ahi} 3857.5p {alo})
Van san 0 pwl(0 {ahi} 217.5p {ahi} 232.5p {alo} 342.5p {alo} 357.5p {ahi} 467.5p {ahi} 482.5p {alo} 592.5p {alo} 607.5p {ahi} 717.5p {ahi} 732.5p {alo} 842.5p {alo} 857.5p {ahi} 967.5p {ahi} 982.5p {alo} 1092.5p {alo} 1107.5p {ahi} 1967.5p {ahi} 1982.5p {alo} 2842.5p {alo} 2857.5p {ahi} 2967.5p {ahi} 2982.5p {alo} 3092.5p {alo} 3107.5p {ahi} 3467.5p {ahi} 3482.5p {alo} 3842.5p {alo} 3857.5p {ahi})
Vbp sbp 0 pwl(0 {blo} 217.5p {blo} 232.5p {bhi} 342.5p {bhi} 357.5p {blo} 467.5p {blo} 482.5p {bhi} 592.5p {bhi} 607.5p {blo} 717.5p {blo} 732.5p {bhi} 842.5p {bhi} 857.5p {blo} 967.5p {blo} 982.5p {bhi} 1092.5p {bhi} 1107.5p {blo} 1967.5p {blo} 1982.5p {bhi} 2842.5p {bhi} 2857.5p {blo} 2967.5p {blo} 2982.5p {bhi} 3092.5p {bhi} 3107.5p {blo} 3467.5p {blo} 3482.5p {bhi} 3842.5p {bhi} 3857.5p {blo})
Vbn sbn 0 pwl(0 {bhi} 217.5p {bhi} 232.5p {blo} 342.5p {blo} 357.5p {bhi} 467.5p {bhi} 482.5p {blo} 592.5p {blo} 607.5p {bhi} 717.5p {bhi} 732.5p {blo} 842.5p {blo} 857.5p {bhi} 967.5p {bhi} 982.5p {blo} 1092.5p {blo} 1107.5p {bhi} 1967.5p {bhi} 1982.5p {blo} 2842.5p {blo} 2857.5p {bhi} 2967.5p {bhi} 2982.5p {blo} 3092.5p {blo} 3107.5p {bhi} 3467.5p {bhi} 3482.5p {blo} 3842.5p {blo} 3857.5p {bhi})
Rap sap ap 50
Ran san an 50
Rbp sbp bp 50
Rbn sbn bn 50
Cap ap 0 {1f*wire*cspread}
Can an 0 {1f*wire*cspread}
Cbp bp 0 {1f*wire*cspread}
Cbn bn 0 {1f*wire*cspread}

* case a: 0.4 Vppd hanging from vdd, case b: 0.4 Vppd at 0.45 V common mode
Xa ap an da iba vdda 0 rx_cml2cmos
Xb bp bn db ibb vddb 0 rx_cml2cmos
Cda da 0 {1f*wire*cspread}
Cdb db 0 {1f*wire*cspread}

* input capacitance probe at the common mode of case a: inp ramps 20 mV in 50 ps at 3 ns
Vddc vddc 0 {vdd}
Ibc 0 ibc {50u/rspread}
Rbc ibc 0 1Meg
Vcp cp 0 pwl(0 {vdd-0.1} 3n {vdd-0.1} 3.05n {vdd-0.08})
Vcn cn 0 {vdd-0.1}
Xc cp cn dc ibc vddc 0 rx_cml2cmos
Cdc dc 0 {2f*wire*cspread}

* demux phases, 50 ohm sources into kit inverters
Vs0 s0 0 pulse(0 {vdd} 150p 15p 15p 235p 500p)
Vs1 s1 0 pulse(0 {vdd} 275p 15p 15p 235p 500p)
Vs2 s2 0 pulse(0 {vdd} 400p 15p 15p 235p 500p)
Vs3 s3 0 pulse(0 {vdd} 525p 15p 15p 235p 500p)
R0 s0 g0 50
R1 s1 g1 50
R2 s2 g2 50
R3 s3 g3 50
Xk0 g0 ph0 vddl 0 demux_clock_driver
Xk1 g1 ph1 vddl 0 demux_clock_driver
Xk2 g2 ph2 vddl 0 demux_clock_driver
Xk3 g3 ph3 vddl 0 demux_clock_driver
C0 ph0 0 {1f*wire*cspread}
C1 ph1 0 {1f*wire*cspread}
C2 ph2 0 {1f*wire*cspread}
C3 ph3 0 {1f*wire*cspread}

* each converter drives its own demultiplexer
Xma da ph0 ph1 ph2 ph3 qa0 qa1 qa2 qa3 vddl 0 rx_demux
Xmb db ph0 ph1 ph2 ph3 qb0 qb1 qb2 qb3 vddl 0 rx_demux
* logic inputs on q are left to the demux testbench; here each q carries its wire alone
Cqa0 qa0 0 {1f*wire*cspread}
Cqa1 qa1 0 {1f*wire*cspread}
Cqa2 qa2 0 {1f*wire*cspread}
Cqa3 qa3 0 {1f*wire*cspread}
Cqb0 qb0 0 {1f*wire*cspread}
Cqb1 qb1 0 {1f*wire*cspread}
Cqb2 qb2 0 {1f*wire*cspread}
Cqb3 qb3 0 {1f*wire*cspread}

.control
setplot const
let wire0 = vector(2)

foreach wmul 1 2
  if $wmul = 2
    let wtwice = 2*wire0[0]
    alterparam wire = $&wtwice
    reset
  end
  * uic: the dynamic flip-flops of the demux load leave ngspice no operating point, and the
  * outputs settle from 0 V within 100 ps, before the first edge that is timed. A 2 ps maximum
  * step moves the duty error by 0.02 ps against 1 ps (ff_cold).
  tran 1p 4n 0 2p uic
  if $wmul = 1
    let wire0[0] = v(wire_ref)[0]
  end

  * edge delays, input crossing to output at vdd/2
  let half = v(vddl)[0]/2
  let diffa = v(ap) - v(an)
  let diffb = v(bp) - v(bn)
  meas tran ar3 trig diffa val=0 rise=3 td=100p targ v(da) val=$&half rise=3 td=100p
  meas tran af3 trig diffa val=0 fall=3 td=100p targ v(da) val=$&half fall=3 td=100p
  meas tran ar5 trig diffa val=0 rise=5 td=100p targ v(da) val=$&half rise=5 td=100p
  meas tran af5 trig diffa val=0 fall=5 td=100p targ v(da) val=$&half fall=5 td=100p
  meas tran ar6 trig diffa val=0 rise=6 td=100p targ v(da) val=$&half rise=6 td=100p
  meas tran af6 trig diffa val=0 fall=6 td=100p targ v(da) val=$&half fall=6 td=100p
  meas tran br3 trig diffb val=0 rise=3 td=100p targ v(db) val=$&half rise=3 td=100p
  meas tran bf3 trig diffb val=0 fall=3 td=100p targ v(db) val=$&half fall=3 td=100p
  meas tran br5 trig diffb val=0 rise=5 td=100p targ v(db) val=$&half rise=5 td=100p
  meas tran bf5 trig diffb val=0 fall=5 td=100p targ v(db) val=$&half fall=5 td=100p
  meas tran br6 trig diffb val=0 rise=6 td=100p targ v(db) val=$&half rise=6 td=100p
  meas tran bf6 trig diffb val=0 fall=6 td=100p targ v(db) val=$&half fall=6 td=100p

  * levels at the ends of the long runs, mean current over the whole pattern
  meas tran a_low_v find v(da) at=1950p
  meas tran a_high_v find v(da) at=2825p
  meas tran b_low_v find v(db) at=1950p
  meas tran b_high_v find v(db) at=2825p
  meas tran ia avg i(Vdda) from=100p to=3975p
  meas tran ib avg i(Vddb) from=100p to=3975p

  * input capacitance from the ramp current less the gate leakage before it
  meas tran ileak avg i(Vcp) from=2.9n to=2.95n
  meas tran iramp avg i(Vcp) from=3.01n to=3.04n
  let cin_ff = 1e15*abs(iramp - ileak)/4e8

  * duty error: alternating bits, then the edges after seven-bit runs and the single bits after them
  compose rise values $&ar3 $&ar5 $&ar6 $&br3 $&br5 $&br6
  compose fall values $&af3 $&af5 $&af6 $&bf3 $&bf5 $&bf6
  let duty_err_ps = 1e12*vecmax(abs(rise - fall))
  let delay_ps = 1e12*vecmax(rise + fall + abs(rise - fall))/2
  let current_ua = -1e6*(ia + ib - abs(ia - ib))/2
  if $wmul = 1
    print duty_err_ps delay_ps current_ua cin_ff
  else
    let duty_err_w2_ps = duty_err_ps
    let delay_w2_ps = delay_ps
    let current_w2_ua = current_ua
    let wire_w2 = v(wire_ref)[0]
    print duty_err_w2_ps delay_w2_ps current_w2_ua wire_w2
  end
end
rusage totalcputime
.endc
.end
