* Jelvar ripple: the lane's pattern into the CTLE and bank A, with ripple on the die rail
* Template: the ripple bench fills in the fields between at-signs before each run.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/clock.sp
.include @ROOT@/bench/supply.sp

* supply, package and the lane's on-die decoupling
vsup vdd_board 0 {vdd}
xpkg vdd_board vdd vss tb_package
xdec vdd vss tb_die_decap

* The retimer's other circuits on the same rail, as a current between the die rails.
* Only its ripple is drawn. Its mean would only move the rail by a fixed drop in the
* package, which the supply corners already cover. Empty in the baseline.
@AGGRESSOR@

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

* chip reset, as in the lane
vrst rstsrc 0 pwl(0 {vdd} 50p {vdd} 70p 0 @TRST@ 0 @TRSTE@ {vdd})
rrst rstsrc rst_n 1k

* reference current: a bandgap over an on-die resistor, so it moves with 1/rspread
iref vdd iref {50u/rspread}
rirefsh vdd iref 1meg

* static codes
@CODES@

* termination and CTLE
xterm padp padn tapp tapn vcm vdd vss rx_term
xctle tapp tapn sinp sinn boost0 boost1 boost2 ibctle vdd vss rx_ctle

* bias and offset DAC
xidac iref
+ code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s
+ code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s
+ code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s
+ code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s
+ code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s
+ code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s
+ ioffp0 ioffn0 ioffp1 ioffn1 ioffp2 ioffn2 ioffp3 ioffn3 ioffp4 ioffn4 ioffp5 ioffn5
+ ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5
+ ibsl0 ibsl1 ibsl2 ibsl3 ibsl4 ibsl5 vdd vss rx_idac

* clocks
xclk ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibclk vdd vss rx_clkbuf

* bank A, each slicer into its converter
xsl0 sinp sinn cka_b cka ioffp0 ioffn0 ibsl0 so0p so0n vdd vss rx_slicer
xc2c0 so0p so0n d0 ibc2c0 vdd vss rx_cml2cmos
xsl1 sinp sinn cka_b cka ioffp1 ioffn1 ibsl1 so1p so1n vdd vss rx_slicer
xc2c1 so1p so1n d1 ibc2c1 vdd vss rx_cml2cmos
xsl2 sinp sinn cka_b cka ioffp2 ioffn2 ibsl2 so2p so2n vdd vss rx_slicer
xc2c2 so2p so2n d2 ibc2c2 vdd vss rx_cml2cmos

* bank B, the other half of the CTLE's load and of the clock buffer's, with its converters
xsl3 sinp sinn ckb_b ckb ioffp3 ioffn3 ibsl3 so3p so3n vdd vss rx_slicer
xc2c3 so3p so3n d3 ibc2c3 vdd vss rx_cml2cmos
xsl4 sinp sinn ckb_b ckb ioffp4 ioffn4 ibsl4 so4p so4n vdd vss rx_slicer
xc2c4 so4p so4n d4 ibc2c4 vdd vss rx_cml2cmos
xsl5 sinp sinn ckb_b ckb ioffp5 ioffn5 ibsl5 so5p so5n vdd vss rx_slicer
xc2c5 so5p so5n d5 ibc2c5 vdd vss rx_cml2cmos

* demultiplexer pins as gate loads
@LOADS@

* wire load on every net between blocks, as in rx_lane
cw_tapp tapp vss {1f*wire*cspread}
cw_tapn tapn vss {1f*wire*cspread}
cw_vcm vcm vss {1f*wire*cspread}
cw_sinp sinp vss {1f*wire*cspread}
cw_sinn sinn vss {1f*wire*cspread}
cw_ibctle ibctle vss {1f*wire*cspread}
cw_ibclk ibclk vss {1f*wire*cspread}
cw_cka cka vss {1f*wire*cspread}
cw_cka_b cka_b vss {1f*wire*cspread}
cw_ckb ckb vss {1f*wire*cspread}
cw_ckb_b ckb_b vss {1f*wire*cspread}
cw_pha0 pha0 vss {1f*wire*cspread}
cw_pha1 pha1 vss {1f*wire*cspread}
cw_pha2 pha2 vss {1f*wire*cspread}
cw_pha3 pha3 vss {1f*wire*cspread}
cw_phb0 phb0 vss {1f*wire*cspread}
cw_phb1 phb1 vss {1f*wire*cspread}
cw_phb2 phb2 vss {1f*wire*cspread}
cw_phb3 phb3 vss {1f*wire*cspread}
cw_clk2g clk2g vss {1f*wire*cspread}
cw_ioffp0 ioffp0 vss {1f*wire*cspread}
cw_ioffn0 ioffn0 vss {1f*wire*cspread}
cw_ibc2c0 ibc2c0 vss {1f*wire*cspread}
cw_ibsl0 ibsl0 vss {1f*wire*cspread}
cw_so0p so0p vss {1f*wire*cspread}
cw_so0n so0n vss {1f*wire*cspread}
cw_d0 d0 vss {1f*wire*cspread}
cw_ioffp1 ioffp1 vss {1f*wire*cspread}
cw_ioffn1 ioffn1 vss {1f*wire*cspread}
cw_ibc2c1 ibc2c1 vss {1f*wire*cspread}
cw_ibsl1 ibsl1 vss {1f*wire*cspread}
cw_so1p so1p vss {1f*wire*cspread}
cw_so1n so1n vss {1f*wire*cspread}
cw_d1 d1 vss {1f*wire*cspread}
cw_ioffp2 ioffp2 vss {1f*wire*cspread}
cw_ioffn2 ioffn2 vss {1f*wire*cspread}
cw_ibc2c2 ibc2c2 vss {1f*wire*cspread}
cw_ibsl2 ibsl2 vss {1f*wire*cspread}
cw_so2p so2p vss {1f*wire*cspread}
cw_so2n so2n vss {1f*wire*cspread}
cw_d2 d2 vss {1f*wire*cspread}
cw_ioffp3 ioffp3 vss {1f*wire*cspread}
cw_ioffn3 ioffn3 vss {1f*wire*cspread}
cw_ibc2c3 ibc2c3 vss {1f*wire*cspread}
cw_ibsl3 ibsl3 vss {1f*wire*cspread}
cw_so3p so3p vss {1f*wire*cspread}
cw_so3n so3n vss {1f*wire*cspread}
cw_d3 d3 vss {1f*wire*cspread}
cw_ioffp4 ioffp4 vss {1f*wire*cspread}
cw_ioffn4 ioffn4 vss {1f*wire*cspread}
cw_ibc2c4 ibc2c4 vss {1f*wire*cspread}
cw_ibsl4 ibsl4 vss {1f*wire*cspread}
cw_so4p so4p vss {1f*wire*cspread}
cw_so4n so4n vss {1f*wire*cspread}
cw_d4 d4 vss {1f*wire*cspread}
cw_ioffp5 ioffp5 vss {1f*wire*cspread}
cw_ioffn5 ioffn5 vss {1f*wire*cspread}
cw_ibc2c5 ibc2c5 vss {1f*wire*cspread}
cw_ibsl5 ibsl5 vss {1f*wire*cspread}
cw_so5p so5p vss {1f*wire*cspread}
cw_so5n so5n vss {1f*wire*cspread}
cw_d5 d5 vss {1f*wire*cspread}

* 1 Gohm from every node to ground, Gear integration and source stepping, as in the lane.
* KLU runs this deck about 15 % faster than the sparse solver.
.option klu rshunt=1e9 method=gear gminsteps=0 noopiter

.control
@OSDI@
set num_threads=1
save v(sinp) v(sinn) v(cka) v(vdd) v(vss)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
linearize
wrdata @OUT@/@NAME@.txt v(sinp)-v(sinn) v(cka)-v(vss) v(vdd)-v(vss)
.endc
.end
