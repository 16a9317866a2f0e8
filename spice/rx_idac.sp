* rx_idac: bias mirrors and six signed offset DACs from one 50 uA reference

* One signed 8-bit DAC. Each bit is an always-on PMOS source of 2^j fins (0.5 uA a fin), built
* from separate units under its own cascode, and the bit is switched by taking the cascode gate
* to vdd. The bits join at one node that a pair of PMOS switches steers to outp or outn by the sign.
.subckt rx_idac_dac b0 b1 b2 b3 b4 b5 b6 b7 s outp outn vbp vcas vdd vss

* cascode gate switches
* single fins: each gate is static and only has to be held at vcas or vdd
Npass0 gate0 b0 vcas vss nmos_rvt l=20n nfin=1
Npull0 gate0 b0 vdd vdd pmos_rvt l=20n nfin=1
Npass1 gate1 b1 vcas vss nmos_rvt l=20n nfin=1
Npull1 gate1 b1 vdd vdd pmos_rvt l=20n nfin=1
Npass2 gate2 b2 vcas vss nmos_rvt l=20n nfin=1
Npull2 gate2 b2 vdd vdd pmos_rvt l=20n nfin=1
Npass3 gate3 b3 vcas vss nmos_rvt l=20n nfin=1
Npull3 gate3 b3 vdd vdd pmos_rvt l=20n nfin=1
Npass4 gate4 b4 vcas vss nmos_rvt l=20n nfin=1
Npull4 gate4 b4 vdd vdd pmos_rvt l=20n nfin=1
Npass5 gate5 b5 vcas vss nmos_rvt l=20n nfin=1
Npull5 gate5 b5 vdd vdd pmos_rvt l=20n nfin=1
Npass6 gate6 b6 vcas vss nmos_rvt l=20n nfin=1
Npull6 gate6 b6 vdd vdd pmos_rvt l=20n nfin=1
Npass7 gate7 b7 vcas vss nmos_rvt l=20n nfin=1
Npull7 gate7 b7 vdd vdd pmos_rvt l=20n nfin=1

* bit sources
* Every fin carries 0.5 uA, the density of the reference source, and a bit is built from
* separate units because each instance draws its own threshold offset. In weak inversion one
* 12 mV draw moves a unit by about 31 %, so a bit of M units is off by 31 %/sqrt(M) of itself.
* Two-fin units up to bit 6 keep each major carry's step within a few LSB over the codes
* that calibration uses. Bit 7 only serves offsets beyond 150 mV and takes 16-fin units.
Nsource0u0 drain0 vbp vdd vdd pmos_rvt l=20n nfin=1 ; the LSB, one fin
Nsource1u0 drain1 vbp vdd vdd pmos_rvt l=20n nfin=2 ; one 2-fin unit
Nsource2u0 drain2 vbp vdd vdd pmos_rvt l=20n nfin=2 ; 2 units of 2 fins
Nsource2u1 drain2 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource3u0 drain3 vbp vdd vdd pmos_rvt l=20n nfin=2 ; 4 units of 2 fins
Nsource3u1 drain3 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource3u2 drain3 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource3u3 drain3 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource4u0 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2 ; 8 units of 2 fins
Nsource4u1 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource4u2 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource4u3 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource4u4 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource4u5 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource4u6 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource4u7 drain4 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u0 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2 ; 16 units of 2 fins
Nsource5u1 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u2 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u3 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u4 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u5 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u6 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u7 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u8 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u9 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u10 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u11 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u12 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u13 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u14 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource5u15 drain5 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u0 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2 ; 32 units of 2 fins
Nsource6u1 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u2 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u3 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u4 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u5 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u6 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u7 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u8 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u9 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u10 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u11 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u12 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u13 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u14 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u15 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u16 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u17 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u18 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u19 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u20 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u21 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u22 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u23 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u24 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u25 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u26 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u27 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u28 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u29 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u30 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource6u31 drain6 vbp vdd vdd pmos_rvt l=20n nfin=2
Nsource7u0 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16 ; 8 units of 16 fins
Nsource7u1 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16
Nsource7u2 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16
Nsource7u3 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16
Nsource7u4 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16
Nsource7u5 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16
Nsource7u6 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16
Nsource7u7 drain7 vbp vdd vdd pmos_rvt l=20n nfin=16

* bit cascodes
* 1 uA a fin as in the reference cascode, so each source sits at the reference's drain voltage.
* Bit 0 can't go below one fin and runs at half density, which moves it by a few % of an LSB.
* Each cascode is one device with one draw, which moves its bit by a few % at most, because the
* source below it sets the current.
Ncasc0 common gate0 drain0 vdd pmos_rvt l=20n nfin=1
Ncasc1 common gate1 drain1 vdd pmos_rvt l=20n nfin=1
Ncasc2 common gate2 drain2 vdd pmos_rvt l=20n nfin=2
Ncasc3 common gate3 drain3 vdd pmos_rvt l=20n nfin=4
Ncasc4 common gate4 drain4 vdd pmos_rvt l=20n nfin=8
Ncasc5 common gate5 drain5 vdd pmos_rvt l=20n nfin=16
Ncasc6 common gate6 drain6 vdd pmos_rvt l=20n nfin=32
Ncasc7 common gate7 drain7 vdd pmos_rvt l=20n nfin=64

* sign switches
* minimum inverter, the sign is static
Nsignn signb s vss vss nmos_rvt l=20n nfin=1
Nsignp signb s vdd vdd pmos_rvt l=20n nfin=1
* 64 slvt fins drop 20 to 50 mV at full scale, with only the output voltage as gate drive
Nswitchp outp s common vdd pmos_slvt l=20n nfin=64
Nswitchn outn signb common vdd pmos_slvt l=20n nfin=64

* wire load
Cwsignb signb vss {0.15f*wire*cspread}
Cwcommon common vss {0.15f*wire*cspread}
Cwgate0 gate0 vss {0.15f*wire*cspread}
Cwgate1 gate1 vss {0.15f*wire*cspread}
Cwgate2 gate2 vss {0.15f*wire*cspread}
Cwgate3 gate3 vss {0.15f*wire*cspread}
Cwgate4 gate4 vss {0.15f*wire*cspread}
Cwgate5 gate5 vss {0.15f*wire*cspread}
Cwgate6 gate6 vss {0.15f*wire*cspread}
Cwgate7 gate7 vss {0.15f*wire*cspread}
Cwdrain0 drain0 vss {0.15f*wire*cspread}
Cwdrain1 drain1 vss {0.15f*wire*cspread}
Cwdrain2 drain2 vss {0.15f*wire*cspread}
Cwdrain3 drain3 vss {0.15f*wire*cspread}
Cwdrain4 drain4 vss {0.15f*wire*cspread}
Cwdrain5 drain5 vss {0.15f*wire*cspread}
Cwdrain6 drain6 vss {0.15f*wire*cspread}
Cwdrain7 drain7 vss {0.15f*wire*cspread}
.ends rx_idac_dac

* 50 uA bias output, cascoded like the DAC bits
* The source runs at 2 uA a fin over a resistor, so a threshold draw on it moves the current by
* about a third as much as on an undegenerated source in weak inversion.
.subckt rx_idac_bias out vbp vcas vdd vss
Rdegen vdd sourcetop {1k*rspread} ; 50 mV, what the cascode leaves at a 0.45 V output
Nsource drain vbp sourcetop vdd pmos_slvt l=20n nfin=24 ; slvt keeps the gate line high enough for its sink
Ncasc out vcas drain vdd pmos_rvt l=20n nfin=50 ; the cascode density of the DACs
Cwsourcetop sourcetop vss {0.15f*wire*cspread}
Cwdrain drain vss {0.15f*wire*cspread}
.ends rx_idac_bias

* gate line of the bias outputs, a copy of one output with its drain on its gate
.subckt rx_idac_biasgate iref vcas vbp vdd vss
Nsinktop vbp iref sinkmid vss nmos_lvt l=20n nfin=8 ; the reference diode's size, 50 uA
Nsinkbottom sinkmid iref vss vss nmos_lvt l=20n nfin=8
Rdegen vdd sourcetop {1k*rspread}
Nsource drain vbp sourcetop vdd pmos_slvt l=20n nfin=24
Ncasc vbp vcas drain vdd pmos_rvt l=20n nfin=50
Cwsinkmid sinkmid vss {0.15f*wire*cspread}
Cwsourcetop sourcetop vss {0.15f*wire*cspread}
Cwdrain drain vss {0.15f*wire*cspread}
.ends rx_idac_biasgate

.subckt rx_idac iref
+ code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s
+ code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s
+ code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s
+ code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s
+ code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s
+ code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s
+ ioffp0 ioffn0 ioffp1 ioffn1 ioffp2 ioffn2 ioffp3 ioffn3 ioffp4 ioffn4 ioffp5 ioffn5
+ ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5
+ ibsl0 ibsl1 ibsl2 ibsl3 ibsl4 ibsl5 vdd vss

* reference input
* 8 lvt fins a device put the diode within 0.1 V of vbp, and the stacks give the mirror enough
* output resistance for the rest.
Nrefdiodetop iref iref refdiodemid vss nmos_lvt l=20n nfin=8
Nrefdiodebottom refdiodemid iref vss vss nmos_lvt l=20n nfin=8
Nrefsinktop vbp iref refsinkmid vss nmos_lvt l=20n nfin=8
Nrefsinkbottom refsinkmid iref vss vss nmos_lvt l=20n nfin=8

* PMOS reference
* The cascode's drain feeds the source gate, so the reference source sits at the same drain
* voltage as every DAC bit and bias output. The source is one matched device, so its draw moves
* the full scale of all six DACs together (about 27 % a sigma).
Nrefsource refdrain vbp vdd vdd pmos_rvt l=20n nfin=100 ; 50 uA at the units' 0.5 uA a fin
Nrefcasc vbp vcas refdrain vdd pmos_rvt l=20n nfin=50 ; the cascode density of the DACs

* cascode bias
* An eighth of the reference through one diode fin, six times the cascodes' density, leaves
* every source 0.10 to 0.13 V of drain voltage over the corners.
Ncasbiassink vcas iref casbiasmid vss nmos_lvt l=20n nfin=1
Ncasbiassinkbottom casbiasmid iref vss vss nmos_lvt l=20n nfin=1
Ncasdiode vcas vcas vdd vdd pmos_rvt l=20n nfin=1

* bias decoupling
* Each slicer's offset mirror kicks its pin at every clock edge, and the kick reaches vcas and
* vbp through the cascode and source gates (5 mV on vcas for one slicer at tt). 200 fF to vdd
* keeps six slicers from adding up on the shared lines.
Cdecapvcas vcas vdd {200f*cspread}
Cdecapvbp vbp vdd {200f*cspread}

* offset DACs
xdac0 code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s ioffp0 ioffn0 vbp vcas vdd vss rx_idac_dac
xdac1 code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s ioffp1 ioffn1 vbp vcas vdd vss rx_idac_dac
xdac2 code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s ioffp2 ioffn2 vbp vcas vdd vss rx_idac_dac
xdac3 code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s ioffp3 ioffn3 vbp vcas vdd vss rx_idac_dac
xdac4 code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s ioffp4 ioffn4 vbp vcas vdd vss rx_idac_dac
xdac5 code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s ioffp5 ioffn5 vbp vcas vdd vss rx_idac_dac

* bias outputs
* They have a gate line of their own, because their sources are degenerated and denser than
* the DAC bits'.
xbiasgate iref vcas vbpbias vdd vss rx_idac_biasgate
Cdecapvbpbias vbpbias vdd {200f*cspread} ; as vbp
Cwvbpbias vbpbias vss {0.15f*wire*cspread}
xbiasctle ibctle vbpbias vcas vdd vss rx_idac_bias
xbiasclk ibclk vbpbias vcas vdd vss rx_idac_bias
xbiasc2c0 ibc2c0 vbpbias vcas vdd vss rx_idac_bias
xbiasc2c1 ibc2c1 vbpbias vcas vdd vss rx_idac_bias
xbiasc2c2 ibc2c2 vbpbias vcas vdd vss rx_idac_bias
xbiasc2c3 ibc2c3 vbpbias vcas vdd vss rx_idac_bias
xbiasc2c4 ibc2c4 vbpbias vcas vdd vss rx_idac_bias
xbiasc2c5 ibc2c5 vbpbias vcas vdd vss rx_idac_bias
xbiassl0 ibsl0 vbpbias vcas vdd vss rx_idac_bias
xbiassl1 ibsl1 vbpbias vcas vdd vss rx_idac_bias
xbiassl2 ibsl2 vbpbias vcas vdd vss rx_idac_bias
xbiassl3 ibsl3 vbpbias vcas vdd vss rx_idac_bias
xbiassl4 ibsl4 vbpbias vcas vdd vss rx_idac_bias
xbiassl5 ibsl5 vbpbias vcas vdd vss rx_idac_bias

* wire load
Cwvbp vbp vss {0.15f*wire*cspread}
Cwvcas vcas vss {0.15f*wire*cspread}
Cwrefdiodemid refdiodemid vss {0.15f*wire*cspread}
Cwrefsinkmid refsinkmid vss {0.15f*wire*cspread}
Cwrefdrain refdrain vss {0.15f*wire*cspread}
Cwcasbiasmid casbiasmid vss {0.15f*wire*cspread}
.ends rx_idac
