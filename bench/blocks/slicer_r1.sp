rx_slicer off-phase currents of the switches and the slave's pairs, and memory of the last decision

.param cm=0.45

* clock driver, 50 ohm source into two kit inverters
.subckt slicer_r1_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3
Nn2 out mid vss vss nmos_lvt l=20n nfin=8
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10
Cmid mid vss {0.15f*wire*cspread}
.ends slicer_r1_driver

Vdd vdd 0 {vdd}
Vddck vddck 0 {vdd}
Vddload vddload 0 {vdd}

* switch clocks, master tracks while ckt is high and decides as ckr rises
Vckt ckts 0 pulse({vdd} 0 62.5p 15p 15p 47.5p 125p)
Vckr ckrs 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p 125p)
Rckt ckts ckti 50
Rckr ckrs ckri 50
xdrivet ckti ckt vddck 0 slicer_r1_driver
xdriver ckri ckr vddck 0 slicer_r1_driver

* samples +200 -200 +3 +200 -3 -200 +3 +200 -3 mV, changing 10 ps into each period
Vcm cmi 0 {cm}
Vdp cmi sp pwl(0 -0.1 135p -0.1 147.5p 0.1 260p 0.1 272.5p -1.5m 385p -1.5m 397.5p -0.1 510p -0.1 522.5p 1.5m
+ 635p 1.5m 647.5p 0.1 760p 0.1 772.5p -1.5m 885p -1.5m 897.5p -0.1 1010p -0.1 1022.5p 1.5m)
Vdn cmi sn pwl(0 0.1 135p 0.1 147.5p -0.1 260p -0.1 272.5p 1.5m 385p 1.5m 397.5p 0.1 510p 0.1 522.5p -1.5m
+ 635p -1.5m 647.5p -0.1 760p -0.1 772.5p 1.5m 885p 1.5m 897.5p 0.1 1010p 0.1 1022.5p -1.5m)
Rp sp inp 50
Rn sn inn 50

xdut inp inn ckt ckr ioffp ioffn slbias outp outn vdd 0 rx_slicer

* slicer bias and rx_cml2cmos loads from current sources, as rx_idac is not in this testbench
Islbias 0 slbias {50u/rspread}
Rslbias slbias 0 1Meg
Ibias 0 ibias {50u/rspread}
Rbias ibias 0 1Meg
xloadp outp outn qp ibias vddload 0 rx_cml2cmos
xloadn outn outp qn ibias vddload 0 rx_cml2cmos

* wire loads
Cinp inp 0 {1f*wire*cspread}
Cinn inn 0 {1f*wire*cspread}
Cckt ckt 0 {1f*wire*cspread}
Cckr ckr 0 {1f*wire*cspread}
Cioffp ioffp 0 {1f*wire*cspread}
Cioffn ioffn 0 {1f*wire*cspread}
Cslbias slbias 0 {1f*wire*cspread}
Coutp outp 0 {1f*wire*cspread}
Coutn outn 0 {1f*wire*cspread}
Cqp qp 0 {1f*wire*cspread}
Cqn qn 0 {1f*wire*cspread}

.control
set num_threads=1
save all @n.xdut.xmaster.nswitcht[ids] @n.xdut.xmaster.nswitchr[ids] @n.xdut.xslave.nswitcht[ids] @n.xdut.xslave.nswitchr[ids]
+ @n.xdut.xslave.ntrackp[ids] @n.xdut.xslave.ntrackn[ids]
+ @n.xdut.xslave.nregenpu0[ids] @n.xdut.xslave.nregenpu1[ids] @n.xdut.xslave.nregenpu2[ids] @n.xdut.xslave.nregenpu3[ids] @n.xdut.xslave.nregenpu4[ids] @n.xdut.xslave.nregenpu5[ids] @n.xdut.xslave.nregenpu6[ids] @n.xdut.xslave.nregenpu7[ids]
+ @n.xdut.xslave.nregennu0[ids] @n.xdut.xslave.nregennu1[ids] @n.xdut.xslave.nregennu2[ids] @n.xdut.xslave.nregennu3[ids] @n.xdut.xslave.nregennu4[ids] @n.xdut.xslave.nregennu5[ids] @n.xdut.xslave.nregennu6[ids] @n.xdut.xslave.nregennu7[ids]
tran 0.5p 1.25n

meas tran vddv avg v(vdd) from=0.2n to=1.2n > /dev/null
let half = vddv/2
let vo = v(outp)-v(outn)

* decisions of periods 1 to 8 against the signs sent
let expected = vector(8)
let expected[0] = -1
let expected[1] = 1
let expected[2] = 1
let expected[3] = -1
let expected[4] = -1
let expected[5] = 1
let expected[6] = 1
let expected[7] = -1
let errors = 0
let k = 1
while k < 9
  let kk = k + 1
  meas tran edge when v(ckr)=$&half rise=$&kk > /dev/null
  let tread = edge + 100p
  meas tran vread find vo at=$&tread > /dev/null
  let want = expected[k-1]
  if vread*want < 0.1
    let errors = errors + 1
  end
  let k = k + 1
end
echo "memory_errors = $&errors"

* branch currents late in each phase, periods 3 to 8
* The slave's pairs are read at their drains as well as through the switches, so that current
* reaching a pair's outputs by any other path in its off phase counts too.
let strack = @n.xdut.xslave.ntrackp[ids] + @n.xdut.xslave.ntrackn[ids]
* the regeneration pair is eight units a side
let sregen = @n.xdut.xslave.nregenpu0[ids] + @n.xdut.xslave.nregenpu1[ids] + @n.xdut.xslave.nregenpu2[ids] + @n.xdut.xslave.nregenpu3[ids] + @n.xdut.xslave.nregenpu4[ids] + @n.xdut.xslave.nregenpu5[ids] + @n.xdut.xslave.nregenpu6[ids] + @n.xdut.xslave.nregenpu7[ids] + @n.xdut.xslave.nregennu0[ids] + @n.xdut.xslave.nregennu1[ids] + @n.xdut.xslave.nregennu2[ids] + @n.xdut.xslave.nregennu3[ids] + @n.xdut.xslave.nregennu4[ids] + @n.xdut.xslave.nregennu5[ids] + @n.xdut.xslave.nregennu6[ids] + @n.xdut.xslave.nregennu7[ids]
let worst = 0
let worstslave = 0
let k = 3
while k < 9
  let kk = k + 1
  meas tran edge when v(ckr)=$&half rise=$&kk > /dev/null
  let ta = edge - 40p
  let tb = edge - 10p
  let tc = edge + 22.5p
  let td = edge + 52.5p
  meas tran mton avg @n.xdut.xmaster.nswitcht[ids] from=$&ta to=$&tb > /dev/null
  meas tran mtoff avg @n.xdut.xmaster.nswitcht[ids] from=$&tc to=$&td > /dev/null
  meas tran mron avg @n.xdut.xmaster.nswitchr[ids] from=$&tc to=$&td > /dev/null
  meas tran mroff avg @n.xdut.xmaster.nswitchr[ids] from=$&ta to=$&tb > /dev/null
  meas tran ston avg @n.xdut.xslave.nswitcht[ids] from=$&tc to=$&td > /dev/null
  meas tran stoff avg @n.xdut.xslave.nswitcht[ids] from=$&ta to=$&tb > /dev/null
  meas tran sron avg @n.xdut.xslave.nswitchr[ids] from=$&ta to=$&tb > /dev/null
  meas tran sroff avg @n.xdut.xslave.nswitchr[ids] from=$&tc to=$&td > /dev/null
  meas tran ptrackon avg strack from=$&tc to=$&td > /dev/null
  meas tran ptrackoff avg strack from=$&ta to=$&tb > /dev/null
  meas tran pregenon avg sregen from=$&ta to=$&tb > /dev/null
  meas tran pregenoff avg sregen from=$&tc to=$&td > /dev/null
  let worst = max(worst, abs(mtoff/mton))
  let worst = max(worst, abs(mroff/mron))
  let worst = max(worst, abs(stoff/ston))
  let worst = max(worst, abs(sroff/sron))
  let worstslave = max(worstslave, abs(ptrackoff/ptrackon))
  let worstslave = max(worstslave, abs(pregenoff/pregenon))
  let k = k + 1
end
let slavepct = worstslave*100
echo "slave_offphase_pct = $&slavepct"
let worstpct = max(worst, worstslave)*100
echo "offphase_pct = $&worstpct"

rusage totalcputime
.endc
.end
