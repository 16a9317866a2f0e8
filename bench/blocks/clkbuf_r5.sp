clkbuf_r5: divider start-up against the rst_n release time
.include ../clock.sp

* supply, bias, clock
* Each run starts from a supply ramp with uic, as in clkbuf_levels.
.param release=500p
Vsup vdd 0 PWL(0 0 20p {vdd})
Ibias vdd ibias {50u/rspread}
Rbias vdd ibias 1Meg
Xclk ckp ckn 0 tb_clock delay=100p

* rst_n from a static logic output, released at the swept time
Vrst rst_src 0 PWL(0 0 {release} 0 {release+15p} {vdd})
Rrst rst_src rst_n 1k

Xdut ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibias vdd 0 rx_clkbuf

* wire between blocks
Cw1 ckp 0 {1f*wire*cspread}
Cw2 ckn 0 {1f*wire*cspread}
Cw3 rst_n 0 {1f*wire*cspread}
Cw4 ibias 0 {1f*wire*cspread}

* slicer switch gates, estimate as in clkbuf_levels
Cka cka 0 {6f+1f*wire*cspread}
Ckab cka_b 0 {6f+1f*wire*cspread}
Ckb ckb 0 {6f+1f*wire*cspread}
Ckbb ckb_b 0 {6f+1f*wire*cspread}

* demux phase inputs, estimate as in clkbuf_levels
Cpa0 pha0 0 {9f+1f*wire*cspread}
Cpa1 pha1 0 {1.8f+1f*wire*cspread}
Cpa2 pha2 0 {1.8f+1f*wire*cspread}
Cpa3 pha3 0 {1.8f+1f*wire*cspread}
Cpb0 phb0 0 {9f+1f*wire*cspread}
Cpb1 phb1 0 {1.8f+1f*wire*cspread}
Cpb2 phb2 0 {1.8f+1f*wire*cspread}
Cpb3 phb3 0 {1.8f+1f*wire*cspread}

* logic clock pin
.include /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp
Xlogic 0 vdd clk2g logic_d logic_qn DFFHQNx1_ASAP7_75t_R
Vlogic logic_d 0 0
Cw5 clk2g 0 {1f*wire*cspread}

.control
set num_threads=1

* 16 releases spread over one 125 ps clock period
* A release holds when phb0 rises 62.5 ps after pha0, pha1..pha3 follow pha0 by
* 125, 250 and 375 ps, and pha0 repeats 500 ps later, each within 2 ps.
let held = 0
let worst_ps = 0
let latency_ps = 0
let k = 0
while k < 16
  let release = 500e-12 + k*125e-12/16
  alterparam release = $&release
  reset
  tran 1p 1.7n uic
  let supply = v(vdd)[length(time)-1]
  let v50 = 0.5*supply
  let mid = release + 7.5e-12

  meas tran a0 when v(pha0)=$&v50 rise=1 td=$&mid > /dev/null
  meas tran a0_next when v(pha0)=$&v50 rise=2 td=$&mid > /dev/null
  meas tran a1 when v(pha1)=$&v50 rise=1 td=$&a0 > /dev/null
  meas tran a2 when v(pha2)=$&v50 rise=1 td=$&a0 > /dev/null
  meas tran a3 when v(pha3)=$&v50 rise=1 td=$&a0 > /dev/null
  meas tran b0 when v(phb0)=$&v50 rise=1 td=$&a0 > /dev/null

  let dev_b = abs(1e12*(b0 - a0) - 62.5)
  let dev_1 = abs(1e12*(a1 - a0) - 125)
  let dev_2 = abs(1e12*(a2 - a0) - 250)
  let dev_3 = abs(1e12*(a3 - a0) - 375)
  let dev_p = abs(1e12*(a0_next - a0) - 500)
  let dev = vecmax(dev_b)
  if dev_1 > dev
    let dev = dev_1
  end
  if dev_2 > dev
    let dev = dev_2
  end
  if dev_3 > dev
    let dev = dev_3
  end
  if dev_p > dev
    let dev = dev_p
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
  let offset_ps = 1e12*(release - 500e-12)
  let ab_ps = 1e12*(b0 - a0)
  echo "release $&offset_ps ps: pha0 after $&start_ps ps, phb0-pha0 $&ab_ps ps, worst deviation $&dev ps"
  let k = k + 1
end

echo "releases_held = $&held"
echo "phase_dev_ps = $&worst_ps"
echo "start_latency_ps = $&latency_ps"
rusage time
.endc
.end
