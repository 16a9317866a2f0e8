* Jelvar clock delay: bench clock to the slicers' switch clocks, with the slicers and demultiplexers as load
* Template: the model bench fills in the fields between at-signs.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/clock.sp

vsup vdd 0 {vdd}
iref vdd iref {50u/rspread}
rirefsh vdd iref 1meg

@CODES@

xclkgen ckp ckn 0 tb_clock delay=0
* reset pulsed after the operating point, which converges only with the dividers running
vrst rstsrc 0 pwl(0 {vdd} 50p {vdd} 70p 0 0.2n 0 0.22n {vdd})
rrst rstsrc rst_n 1k

xidac iref
+ code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s
+ code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s
+ code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s
+ code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s
+ code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s
+ code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s
+ ioffp0 ioffn0 ioffp1 ioffn1 ioffp2 ioffn2 ioffp3 ioffn3 ioffp4 ioffn4 ioffp5 ioffn5
+ ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5
+ ibsl0 ibsl1 ibsl2 ibsl3 ibsl4 ibsl5 vdd 0 rx_idac
xclk ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibclk vdd 0 rx_clkbuf

* Slicers as the switch-clock load, fed by rx_ctle with the pads idle, so that they
* share its output impedance as in the lane; demultiplexers as the phase load.
xterm padp padn tapp tapn vcm vdd 0 rx_term
xctle tapp tapn sinp sinn boost0 boost1 boost2 ibctle vdd 0 rx_ctle
xsl0 sinp sinn cka_b cka ioffp0 ioffn0 ibsl0 so0p so0n vdd 0 rx_slicer
xsl1 sinp sinn cka_b cka ioffp1 ioffn1 ibsl1 so1p so1n vdd 0 rx_slicer
xsl2 sinp sinn cka_b cka ioffp2 ioffn2 ibsl2 so2p so2n vdd 0 rx_slicer
xsl3 sinp sinn ckb_b ckb ioffp3 ioffn3 ibsl3 so3p so3n vdd 0 rx_slicer
xsl4 sinp sinn ckb_b ckb ioffp4 ioffn4 ibsl4 so4p so4n vdd 0 rx_slicer
xsl5 sinp sinn ckb_b ckb ioffp5 ioffn5 ibsl5 so5p so5n vdd 0 rx_slicer
vd d 0 0
xdmx0 d pha0 pha1 pha2 pha3 qa00 qa01 qa02 qa03 vdd 0 rx_demux
xdmx1 d pha0 pha1 pha2 pha3 qa10 qa11 qa12 qa13 vdd 0 rx_demux
xdmx2 d pha0 pha1 pha2 pha3 qa20 qa21 qa22 qa23 vdd 0 rx_demux
xdmx3 d phb0 phb1 phb2 phb3 qb00 qb01 qb02 qb03 vdd 0 rx_demux
xdmx4 d phb0 phb1 phb2 phb3 qb10 qb11 qb12 qb13 vdd 0 rx_demux
xdmx5 d phb0 phb1 phb2 phb3 qb20 qb21 qb22 qb23 vdd 0 rx_demux

* wire load between blocks
cwcka cka 0 {1f*wire*cspread}
cwckab cka_b 0 {1f*wire*cspread}
cwckb ckb 0 {1f*wire*cspread}
cwckbb ckb_b 0 {1f*wire*cspread}
cwtapp tapp 0 {1f*wire*cspread}
cwtapn tapn 0 {1f*wire*cspread}
cwsinp sinp 0 {1f*wire*cspread}
cwsinn sinn 0 {1f*wire*cspread}
cwibctle ibctle 0 {1f*wire*cspread}

* 1 Gohm from every node to ground lets the operating point of the latches and dividers
* converge. Gear integration, because with trapezoids the reference node stalls the first
* clock edges at ff_cold. The dividers leave Newton and gmin stepping without a solution,
* so the operating point goes straight to source stepping (a second or two, not half a minute).
.option rshunt=1e9 method=gear gminsteps=0 noopiter

* The last cka edge, near 0.79 ns, is the one measured: its delay is within 0.2 ps of its settled
* value (tt). The run goes on to 0.85 ns so that this edge reaches 90 % at every corner, also with
* the wire loads doubled, where it ends after 0.8 ns at ss_cold. With rx_ctle driving the
* slicers, ff_cold stops with a time step too small at a 2 ps maximum step, so the bench
* gives the same maximum step as to the slicers' other decks.
.control
@OSDI@
set num_threads=1
tran 1p 0.85n 0 @TMAX@
linearize
wrdata @OUT@/clock.txt v(ckp)-v(ckn) v(cka) v(cka_b) v(ckb) v(ckb_b)
.endc
.end
