* Jelvar offset DAC against the slicer trip point, with the master held in track
* Template: the model bench fills in the fields between at-signs. Slicer k takes code k of the list below.
.include @HEADER@
.include @NETLIST@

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
+ ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5 vdd 0 rx_idac

* master tracking: ckt high and ckr low, static
vckt cktsrc 0 {vdd}
vckr ckrsrc 0 0
rckt cktsrc ckt 1k
rckr ckrsrc ckr 1k

* input at the CTLE's output common mode, differential part swept
vcm cm 0 @VCM@
rcmp inp cm 1meg
rcmn inn cm 1meg
vd inp inn dc 0

xsl0 inp inn ckt ckr ioffp0 ioffn0 so0p so0n vdd 0 rx_slicer
xsl1 inp inn ckt ckr ioffp1 ioffn1 so1p so1n vdd 0 rx_slicer
xsl2 inp inn ckt ckr ioffp2 ioffn2 so2p so2n vdd 0 rx_slicer
xsl3 inp inn ckt ckr ioffp3 ioffn3 so3p so3n vdd 0 rx_slicer
xsl4 inp inn ckt ckr ioffp4 ioffn4 so4p so4n vdd 0 rx_slicer
xsl5 inp inn ckt ckr ioffp5 ioffn5 so5p so5n vdd 0 rx_slicer

* 1 Gohm from every node to ground lets the operating point of the latches and dividers converge
.option rshunt=1e9

.control
pre_osdi @OSDI@
set num_threads=1
dc vd -0.45 0.45 0.001
wrdata @OUT@/dac.txt v(xsl0.masterp)-v(xsl0.mastern) v(xsl1.masterp)-v(xsl1.mastern) v(xsl2.masterp)-v(xsl2.mastern) v(xsl3.masterp)-v(xsl3.mastern) v(xsl4.masterp)-v(xsl4.mastern) v(xsl5.masterp)-v(xsl5.mastern)
rusage time
.endc
.end
