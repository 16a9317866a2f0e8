clkbuf_levels: switch-clock levels, edges, duty-cycle error, delay and supply current
.include ../clock.sp

* supply and bias
* The run starts from a supply ramp with uic. At ss_cold and ff_cold ngspice finds
* no transient operating point for this block with the kit's DFFHQNx1 cell.
* ibias stands in for rx_idac's mirror output: 50 uA/rspread with a 1 Meg shunt
Vsup vdd 0 PWL(0 0 20p {vdd})
Ibias vdd ibias {50u/rspread}
Rbias vdd ibias 1Meg

* clock and reset
Xclk ckp ckn 0 tb_clock delay=100p
Vrst rst_src 0 PWL(0 0 300p 0 315p {vdd})
Rrst rst_src rst_n 1k

Xdut ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibias vdd 0 rx_clkbuf

.include clkbuf_loads.sp

* KLU gives the same figures as the sparse solver for less CPU.
.option klu

.control
set num_threads=1
* A 1.5 ps maximum step moves the slowest edge by 0.12 ps against 1 ps (ss_hot, wire doubled).
* A 2 ps step moved it by 0.24 ps, too much against its 1.4 ps margin.
tran 1p 1.9n 0 1.5p uic

* levels relative to the corner's supply
let supply = v(vdd)[length(time)-1]
let v10 = 0.1*supply
let v50 = 0.5*supply
let v90 = 0.9*supply
let start = 1.2e-9
let worst_low = -1
let worst_drop = -1
let worst_edge = 0
let worst_duty = 0

* each switch clock over four cycles
* Levels are taken over the middle half of a low or high phase, edges at 10 and
* 90 % of vdd, and the duty error from the mean high time at vdd/2.
foreach ck cka cka_b ckb ckb_b
  let high_sum = 0
  foreach k 1 2 3 4
    meas tran up when v($ck)=$&v50 rise=$k td=$&start > /dev/null
    meas tran down when v($ck)=$&v50 fall=1 td=$&up > /dev/null
    let high_sum = high_sum + down - up
  end
  meas tran up1 when v($ck)=$&v50 rise=1 td=$&start > /dev/null
  meas tran up5 when v($ck)=$&v50 rise=5 td=$&start > /dev/null
  meas tran down1 when v($ck)=$&v50 fall=1 td=$&up1 > /dev/null
  meas tran up2 when v($ck)=$&v50 rise=2 td=$&start > /dev/null
  let period = (up5 - up1)/4
  let skew_ps = 1e12*(high_sum/4 - period/2)
  let duty_ps = abs(skew_ps)
  let high_from = up1 + 0.25*(down1 - up1)
  let high_to = up1 + 0.75*(down1 - up1)
  let low_from = down1 + 0.25*(up2 - down1)
  let low_to = down1 + 0.75*(up2 - down1)
  meas tran high_v min v($ck) from=$&high_from to=$&high_to > /dev/null
  meas tran low_v max v($ck) from=$&low_from to=$&low_to > /dev/null
  meas tran rise_s trig v($ck) val=$&v10 rise=1 td=$&down1 targ v($ck) val=$&v90 rise=1 td=$&down1 > /dev/null
  meas tran fall_s trig v($ck) val=$&v90 fall=1 td=$&up1 targ v($ck) val=$&v10 fall=1 td=$&up1 > /dev/null
  let low_mv = 1e3*low_v
  let drop_mv = 1e3*(supply - high_v)
  let rise_ps = 1e12*rise_s
  let fall_ps = 1e12*fall_s
  echo "{$ck}_low_mv = $&low_mv"
  echo "{$ck}_high_drop_mv = $&drop_mv"
  echo "{$ck}_rise_ps = $&rise_ps"
  echo "{$ck}_fall_ps = $&fall_ps"
  echo "{$ck}_high_excess_ps = $&skew_ps"
  if low_mv > worst_low
    let worst_low = low_mv
  end
  if drop_mv > worst_drop
    let worst_drop = drop_mv
  end
  if rise_ps > worst_edge
    let worst_edge = rise_ps
  end
  if fall_ps > worst_edge
    let worst_edge = fall_ps
  end
  if duty_ps > worst_duty
    let worst_duty = duty_ps
  end
end
* bank A to bank B sampling spacing, ckb rising against cka rising
let spacing_sum = 0
foreach k 1 2 3 4
  meas tran up when v(cka)=$&v50 rise=$k td=$&start > /dev/null
  meas tran up_b when v(ckb)=$&v50 rise=1 td=$&up > /dev/null
  let spacing_sum = spacing_sum + up_b - up
end
let spacing_ps = 1e12*(spacing_sum/4) - 62.5
echo "ab_spacing_err_ps = $&spacing_ps"
if abs(spacing_ps) > worst_duty
  let worst_duty = abs(spacing_ps)
end

echo "low_mv = $&worst_low"
echo "high_drop_mv = $&worst_drop"
echo "edge_ps = $&worst_edge"
echo "duty_err_ps = $&worst_duty"

* delay from the bench clock's differential crossing to cka at vdd/2
let ckd = v(ckp) - v(ckn)
meas tran ckin when ckd=0 rise=1 td=$&start > /dev/null
meas tran ckout when v(cka)=$&v50 rise=1 td=$&ckin > /dev/null
let delay_ps = 1e12*(ckout - ckin)
echo "cka_delay_ps = $&delay_ps"

* mean supply current over four cycles, bias included
let stop = start + 4*125e-12
meas tran isup avg i(vsup) from=$&start to=$&stop > /dev/null
let supply_ma = -1e3*isup
echo "supply_ma = $&supply_ma"
rusage totalcputime
.endc
.end
