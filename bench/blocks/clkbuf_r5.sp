clkbuf_r5: divider start-up against the rst_n release time
.include ../clock.sp

* supply, bias, clock
* The run starts from a supply ramp with uic, as in clkbuf_levels.
Vsup vdd 0 PWL(0 0 20p {vdd})
Ibias vdd ibias {50u/rspread}
Rbias vdd ibias 1Meg
Xclk ckp ckn 0 tb_clock delay=100p

* rst_n from a static logic output
* 16 releases, each 7.8125 ps later in the 125 ps clock period than the one before,
* and each followed by 850 ps of running and 143 ps of reset.
.param r0={500p+0*1007.8125p}
.param r1={500p+1*1007.8125p}
.param r2={500p+2*1007.8125p}
.param r3={500p+3*1007.8125p}
.param r4={500p+4*1007.8125p}
.param r5={500p+5*1007.8125p}
.param r6={500p+6*1007.8125p}
.param r7={500p+7*1007.8125p}
.param r8={500p+8*1007.8125p}
.param r9={500p+9*1007.8125p}
.param r10={500p+10*1007.8125p}
.param r11={500p+11*1007.8125p}
.param r12={500p+12*1007.8125p}
.param r13={500p+13*1007.8125p}
.param r14={500p+14*1007.8125p}
.param r15={500p+15*1007.8125p}
Vrst rst_src 0 PWL(0 0 {r0} 0 {r0+15p} {vdd} {r0+850p} {vdd} {r0+865p} 0 {r1} 0 {r1+15p} {vdd} {r1+850p} {vdd} {r1+865p} 0
+ {r2} 0 {r2+15p} {vdd} {r2+850p} {vdd} {r2+865p} 0 {r3} 0 {r3+15p} {vdd} {r3+850p} {vdd} {r3+865p} 0
+ {r4} 0 {r4+15p} {vdd} {r4+850p} {vdd} {r4+865p} 0 {r5} 0 {r5+15p} {vdd} {r5+850p} {vdd} {r5+865p} 0
+ {r6} 0 {r6+15p} {vdd} {r6+850p} {vdd} {r6+865p} 0 {r7} 0 {r7+15p} {vdd} {r7+850p} {vdd} {r7+865p} 0
+ {r8} 0 {r8+15p} {vdd} {r8+850p} {vdd} {r8+865p} 0 {r9} 0 {r9+15p} {vdd} {r9+850p} {vdd} {r9+865p} 0
+ {r10} 0 {r10+15p} {vdd} {r10+850p} {vdd} {r10+865p} 0 {r11} 0 {r11+15p} {vdd} {r11+850p} {vdd} {r11+865p} 0
+ {r12} 0 {r12+15p} {vdd} {r12+850p} {vdd} {r12+865p} 0 {r13} 0 {r13+15p} {vdd} {r13+850p} {vdd} {r13+865p} 0
+ {r14} 0 {r14+15p} {vdd} {r14+850p} {vdd} {r14+865p} 0 {r15} 0 {r15+15p} {vdd} {r15+850p} {vdd} {r15+865p} 0)
Rrst rst_src rst_n 1k

Xdut ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibias vdd 0 rx_clkbuf

.include clkbuf_loads.sp

* KLU gives the same figures as the sparse solver for less CPU.
.option klu

.control
set num_threads=1
* A 2 ps maximum step moves the phase deviation by under 0.05 ps against 1 ps at ss_cold and
* ff_cold, for 55 % of the CPU. At 3 ps the run stops with a time step too small at ff_cold.
tran 1p 16.7n 0 2p uic

* A release holds when phb0 rises 62.5 ps after pha0 and pha1..pha3 follow pha0 by
* 125, 250 and 375 ps, each within 2 ps.
let supply = v(vdd)[length(time)-1]
let v50 = 0.5*supply
let held = 0
let worst_ps = 0
let latency_ps = 0
let k = 0
while k < 16
  let mid = 500e-12 + k*1007.8125e-12 + 7.5e-12
  meas tran a0 when v(pha0)=$&v50 rise=1 td=$&mid > /dev/null
  meas tran a1 when v(pha1)=$&v50 rise=1 td=$&a0 > /dev/null
  meas tran a2 when v(pha2)=$&v50 rise=1 td=$&a0 > /dev/null
  meas tran a3 when v(pha3)=$&v50 rise=1 td=$&a0 > /dev/null
  meas tran b0 when v(phb0)=$&v50 rise=1 td=$&a0 > /dev/null

  let dev_b = abs(1e12*(b0 - a0) - 62.5)
  let dev_1 = abs(1e12*(a1 - a0) - 125)
  let dev_2 = abs(1e12*(a2 - a0) - 250)
  let dev_3 = abs(1e12*(a3 - a0) - 375)
  let dev = dev_b
  if dev_1 > dev
    let dev = dev_1
  end
  if dev_2 > dev
    let dev = dev_2
  end
  if dev_3 > dev
    let dev = dev_3
  end
  if dev < 2
    let held = held + 1
  end
  if dev > worst_ps
    let worst_ps = dev
  end
  let start_ps = 1e12*(a0 - mid)
  if start_ps > latency_ps
    let latency_ps = start_ps
  end
  let offset_ps = k*7.8125
  let ab_ps = 1e12*(b0 - a0)
  let a1_ps = 1e12*(a1 - a0)
  let a2_ps = 1e12*(a2 - a0)
  let a3_ps = 1e12*(a3 - a0)
  echo "release at $&offset_ps ps: pha0 after $&start_ps ps, phb0 $&ab_ps, pha1 $&a1_ps, pha2 $&a2_ps, pha3 $&a3_ps ps"
  let k = k + 1
end

echo "releases_held = $&held"
echo "phase_dev_ps = $&worst_ps"
echo "start_latency_ps = $&latency_ps"
rusage totalcputime
.endc
.end
