* Jelvar lane: PRBS7-based PAM4 through transmitter, channel, pads and the transistor slice
* Template: the lane bench fills in the fields between at-signs before each run.
.include @HEADER@
.include @NETLIST@
* the slice with a 0 V source in each block's supply pin, written by the lane bench
.include @LANE@
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/clock.sp
.include @ROOT@/bench/supply.sp

* supply and package
vsup vdd_board 0 {vdd}
xpkg vdd_board vdd vss tb_package

* transmitter: 50 ohm per side, AC-coupled
.include @PWLP@
.include @PWLN@
rtxp txp txop 50
rtxn txn txon 50
ctxp txop chip 1n
ctxn txon chin 1n
xch chip chin padp padn 0 tb_channel

* bench clock, its phase from the model
xclkgen ckp ckn 0 tb_clock delay=@CLKDELAY@

* chip reset, asserted 50 ps into the run and released after the supply has settled; held in
* reset at the operating point, the dividers leave ngspice no solution
vrst rstsrc 0 pwl(0 {vdd} 50p {vdd} 70p 0 @TRST@ 0 @TRSTE@ {vdd})
rrst rstsrc rst_n 1k

* reference current: a bandgap over an on-die resistor, so it moves with 1/rspread
iref vdd iref {50u/rspread}
rirefsh vdd iref 1meg

* static codes from the logic
@CODES@

xlane padp padn ckp ckn rst_n iref boost0 boost1 boost2
+ code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s
+ code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s
+ code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s
+ code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s
+ code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s
+ code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s
+ da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11
+ clk2g vdd vss rx_lane

* the logic's inputs: one kit flip-flop D pin per demultiplexer output, clocked by clk2g
@LOADS@

* 1 Gohm from every node to ground lets the operating point of the latches and dividers
* converge. Gear integration, because with trapezoids the reference node stalls the first
* clock edges at ff_cold. The dividers leave Newton and gmin stepping without a solution,
* so the operating point goes straight to source stepping (a second or two, not half a minute).
* KLU factors and solves this matrix in half the sparse solver's time, about 5 % of the run.
.option klu rshunt=1e9 method=gear gminsteps=0 noopiter

.control
@OSDI@
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* time points and iterations, which do not depend on the machine's load as CPU does
rusage tranpoints traniter trantime
linearize
wrdata @OUT@/analog.txt v(xlane.sinp)-v(xlane.sinn) v(xlane.cka) v(xlane.ckb) i(vsup) v(vdd)-v(vss) v(clk2g)
wrdata @OUT@/demux_a.txt v(xlane.pha0) v(xlane.pha1) v(xlane.pha2) v(xlane.pha3) v(xlane.d0) v(xlane.d1) v(xlane.d2)
wrdata @OUT@/demux_b.txt v(xlane.phb0) v(xlane.phb1) v(xlane.phb2) v(xlane.phb3) v(xlane.d3) v(xlane.d4) v(xlane.d5)
wrdata @OUT@/words.txt @WORDS@
wrdata @OUT@/clock_in.txt v(ckp) v(ckn) v(xclkgen.srcp) v(xclkgen.srcn)
wrdata @OUT@/blocks.txt @BLOCKS@
wrdata @OUT@/slaves.txt v(xlane.so0p) v(xlane.so0n) v(xlane.so1p) v(xlane.so1n) v(xlane.so2p) v(xlane.so2n) v(xlane.so3p) v(xlane.so3n) v(xlane.so4p) v(xlane.so4n) v(xlane.so5p) v(xlane.so5n) v(vdd)
.endc
.end
