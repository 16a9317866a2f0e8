* Jelvar offset bench: DAC and offset-mirror currents of six slicers with threshold mismatch
* Template: the offset bench fills in the fields between at-signs. Every slicer tracks, with its
* input about the CTLE's output common mode, and each operating point sets the codes and the input.
.include @HEADER@
.include @NETLIST@
.include @MISMATCH@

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

* masters tracking, switch clocks held through 1 kohm
vckt cktsrc 0 {vdd}
vckr ckrsrc 0 0
rckt cktsrc ckt 1k
rckr ckrsrc ckr 1k

* inputs about the common mode through the CTLE's output resistance
vinp insp 0 @VCM@
vinn insn 0 @VCM@
rinp insp sinp 250
rinn insn sinn 250

xsl0 sinp sinn ckt ckr ioffp0 ioffn0 ibsl0 so0p so0n vdd 0 @SLICER0@
xsl1 sinp sinn ckt ckr ioffp1 ioffn1 ibsl1 so1p so1n vdd 0 @SLICER1@
xsl2 sinp sinn ckt ckr ioffp2 ioffn2 ibsl2 so2p so2n vdd 0 @SLICER2@
xsl3 sinp sinn ckt ckr ioffp3 ioffn3 ibsl3 so3p so3n vdd 0 @SLICER3@
xsl4 sinp sinn ckt ckr ioffp4 ioffn4 ibsl4 so4p so4n vdd 0 @SLICER4@
xsl5 sinp sinn ckt ckr ioffp5 ioffn5 ibsl5 so5p so5n vdd 0 @SLICER5@
xc2c0 so0p so0n d0 ibc2c0 vdd 0 rx_cml2cmos
xc2c1 so1p so1n d1 ibc2c1 vdd 0 rx_cml2cmos
xc2c2 so2p so2n d2 ibc2c2 vdd 0 rx_cml2cmos
xc2c3 so3p so3n d3 ibc2c3 vdd 0 rx_cml2cmos
xc2c4 so4p so4n d4 ibc2c4 vdd 0 rx_cml2cmos
xc2c5 so5p so5n d5 ibc2c5 vdd 0 rx_cml2cmos

* wire load between blocks
cwsinp sinp 0 {1f*wire*cspread}
cwsinn sinn 0 {1f*wire*cspread}

* 1 Gohm from every node to ground lets the operating point of the latches converge. Each
* point needs gmin stepping, and KLU takes a quarter off its CPU (ss_cold). noopiter skips the
* plain Newton attempt that fails first at every point.
.option rshunt=1e9 klu noopiter @OPTIONS@

.control
@OSDI@
set num_threads=1
@ANALYSES@
.endc
.end
