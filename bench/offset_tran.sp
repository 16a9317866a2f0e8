* Jelvar offset bench: trip points of six slicers with threshold mismatch, read from their decisions
* Template: the offset bench fills in the fields between at-signs. The DAC, the clock buffer and
* the slicers are the seed's own copies, and each slicer decides on its own input ramp.
.include @HEADER@
.include @NETLIST@
.include @MISMATCH@
.include @ROOT@/bench/clock.sp

vsup vdd 0 {vdd}
iref vdd iref {50u/rspread}
rirefsh vdd iref 1meg

@CODES@

xidac iref
+ code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s
+ code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s
+ code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s
+ code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s
+ code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s
+ code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s
+ ioffp0 ioffn0 ioffp1 ioffn1 ioffp2 ioffn2 ioffp3 ioffn3 ioffp4 ioffn4 ioffp5 ioffn5
+ ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5
+ ibsl0 ibsl1 ibsl2 ibsl3 ibsl4 ibsl5 vdd 0 @IDAC@

* bench clock through its 50 ohm per side; reset pulsed after the operating point, which
* converges only with the dividers running
xclkgen ckp ckn 0 tb_clock delay=0
vrst rstsrc 0 pwl(0 {vdd} 50p {vdd} 70p 0 0.2n 0 0.22n {vdd})
rrst rstsrc rst_n 1k
xclk ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibclk vdd 0
+ @CLKBUF@

* phase outputs loaded
@PHASELOADS@

* input ramps about the CTLE's output common mode, through the CTLE's output resistance
@RAMPS@

xsl0 inp0 inn0 cka_b cka ioffp0 ioffn0 ibsl0 so0p so0n vdd 0 @SLICER0@
xsl1 inp1 inn1 cka_b cka ioffp1 ioffn1 ibsl1 so1p so1n vdd 0 @SLICER1@
xsl2 inp2 inn2 cka_b cka ioffp2 ioffn2 ibsl2 so2p so2n vdd 0 @SLICER2@
xsl3 inp3 inn3 ckb_b ckb ioffp3 ioffn3 ibsl3 so3p so3n vdd 0 @SLICER3@
xsl4 inp4 inn4 ckb_b ckb ioffp4 ioffn4 ibsl4 so4p so4n vdd 0 @SLICER4@
xsl5 inp5 inn5 ckb_b ckb ioffp5 ioffn5 ibsl5 so5p so5n vdd 0 @SLICER5@
xc2c0 so0p so0n d0 ibc2c0 vdd 0 rx_cml2cmos
xc2c1 so1p so1n d1 ibc2c1 vdd 0 rx_cml2cmos
xc2c2 so2p so2n d2 ibc2c2 vdd 0 rx_cml2cmos
xc2c3 so3p so3n d3 ibc2c3 vdd 0 rx_cml2cmos
xc2c4 so4p so4n d4 ibc2c4 vdd 0 rx_cml2cmos
xc2c5 so5p so5n d5 ibc2c5 vdd 0 rx_cml2cmos

* wire load between blocks
cwckp ckp 0 {1f*wire*cspread}
cwckn ckn 0 {1f*wire*cspread}
cwcka cka 0 {1f*wire*cspread}
cwckab cka_b 0 {1f*wire*cspread}
cwckb ckb 0 {1f*wire*cspread}
cwckbb ckb_b 0 {1f*wire*cspread}

* 1 Gohm from every node to ground lets the operating point of the latches and dividers
* converge, with Gear integration as in the clock delay run. The bench first goes straight to
* source stepping under KLU, then with the sparse solver, then gmin stepping, until one converges.
.option rshunt=1e9 method=gear @OPTIONS@

.control
@OSDI@
set num_threads=1
tran 1p @TSTOP@ 0 @TMAX@
linearize
wrdata @DATA@ v(cka) v(ckb) @OUTPUTS@
@CHECKS@
.endc
.end
