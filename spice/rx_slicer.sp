* rx_slicer: master-slave CML latch pair with its offset current injected in track

* bias reference, the gate line of every current source in the slicer
* The resistor puts the diode's drain 0.15 V below its gate, so the reference runs near the
* V_DS of the sources (0.12 V to 0.25 V) and not at a full V_GS, where DIBL would set every
* source 5 to 15 % low.
.subckt rx_slicer_bias bias vss
Rshift bias biasdrain {3k*rspread}
Nreference biasdrain bias vss vss nmos_lvt l=20n nfin=20 ; 2.5 uA a fin, the density of every source
Cbias bias vss {100f*cspread} ; holds the line against the steps on the sources' drains
Cwbiasdrain biasdrain vss {0.15f*wire*cspread}
.ends rx_slicer_bias

* master latch, track and regeneration pairs each switched to ground
.subckt rx_slicer_latch inp inn ckt ckr outp outn tail bias vdd vss

* loads
Rloadp outp vdd {1000*rspread} ; 0.36 V of hold swing from 7.2 times the reference
Rloadn outn vdd {1000*rspread}

* track pair
* The offset range needs the pair linear to 300 mV, so it is degenerated rather than small.
* Its current is set by the input common mode over the degeneration, which scales with the loads.
Ntrackp outn inp sourcep vss nmos_slvt l=20n nfin=32 ; 7 uA a fin, slvt keeps it on at a 0.40 V input
Ntrackn outp inn sourcen vss nmos_slvt l=20n nfin=32
Rdegenp sourcep tail {500*rspread} ; 110 mV across it, 60 to 66 % of the pair current switched at 300 mV
Rdegenn sourcen tail {500*rspread}
Nswitcht tail ckt vss vss nmos_lvt l=20n nfin=60 ; 0.44 mA with 40 mV across it at tt

* regeneration pair
* The hold current comes from the reference, so I*R and the loop gain hold over every corner.
Nregenp outp outn regen vss nmos_slvt l=20n nfin=64 ; slvt lifts the regeneration node to make room for the source
Nregenn outn outp regen vss nmos_slvt l=20n nfin=64
Nswitchr regen ckr regensource vss nmos_lvt l=20n nfin=24 ; 0.1 V at ss, leaves 0.14 V for the source
Nsourcer regensource bias vss vss nmos_lvt l=20n nfin=144 ; 7.2 times the reference

* wire load
Cwsourcep sourcep vss {0.15f*wire*cspread}
Cwsourcen sourcen vss {0.15f*wire*cspread}
Cwregen regen vss {0.15f*wire*cspread}
Cwregensource regensource vss {0.15f*wire*cspread}
.ends rx_slicer_latch

* slave latch
.subckt rx_slicer_slave inp inn ckt ckr outp outn tail bias vdd vss

* loads
Rloadp outp vdd {1000*rspread} ; as in the master
Rloadn outn vdd {1000*rspread}

* track pair
* The track branch carries a little more than the hold current and its lvt pair is off at the
* master's low node, so the slave enters hold with the master's whole decision.
Ntrackp outn inp tail vss nmos_lvt l=20n nfin=16 ; passes 7.5 times the reference with the tail above the switch
Ntrackn outp inn tail vss nmos_lvt l=20n nfin=16
* The cross capacitors cancel the track pair's Miller charge, which otherwise kicks the master
* towards the last decision just as it starts to regenerate.
Cneutralp outp inp {0.05f*cspread} ; 0.2 fF turned decisions at a few mV over alternately
Cneutraln outn inn {0.05f*cspread}
Nswitcht tail ckt tailsource vss nmos_lvt l=20n nfin=30 ; keeps the source saturated at ss
Nsourcet tailsource bias vss vss nmos_lvt l=20n nfin=150 ; 7.5 times the reference

* regeneration pair
* Each gate sees the opposite output through a resistor. When ckt falls the floating
* regeneration node pushes the on device's gate charge out, and the resistor lets the load
* carry it off before it lifts the high output above vdd. At the hand-over the gates keep the
* tracked difference through the short dip of the outputs.
Rgatep outn gatep {6k*rspread} ; about 20 ps with the gate, inside the 62.5 ps hold
Rgaten outp gaten {6k*rspread}
Nregenp outp gatep regen vss nmos_slvt l=20n nfin=64 ; weak inversion at balance, as in the master
Nregenn outn gaten regen vss nmos_slvt l=20n nfin=64
* The regeneration switch is slvt so that it conducts before the track switch opens.
Nswitchr regen ckr regensource vss nmos_slvt l=20n nfin=24 ; the master's size
Nsourcer regensource bias vss vss nmos_lvt l=20n nfin=144 ; 7.2 times the reference

* wire load
Cwtailsource tailsource vss {0.15f*wire*cspread}
Cwgatep gatep vss {0.15f*wire*cspread}
Cwgaten gaten vss {0.15f*wire*cspread}
Cwregen regen vss {0.15f*wire*cspread}
Cwregensource regensource vss {0.15f*wire*cspread}
.ends rx_slicer_slave

.subckt rx_slicer inp inn ckt ckr ioffp ioffn ibias outp outn vdd vss

* bias and latches
xbias ibias vss rx_slicer_bias
xmaster inp inn ckt ckr masterp mastern mastertail ibias vdd vss rx_slicer_latch
xslave masterp mastern ckr ckt outp outn slavetail ibias vdd vss rx_slicer_slave

* offset mirrors
* The outputs return through the master's track switch, so the offset current stops in hold.
* Their sources ride on the tail, which makes the gain grow with the code and fade at the
* clock edge faster than the degenerated pair, so the trip point must be calibrated in operation.
Ndiodep ioffp ioffp vss vss nmos_lvt l=20n nfin=8 ; 16 uA a fin at full scale, 0.45 V on the pin
Ndioden ioffn ioffn vss vss nmos_lvt l=20n nfin=8
Noffsetp masterp ioffp mastertail vss nmos_lvt l=20n nfin=62 ; full scale past 300 mV at both slow corners, short of the pair's limit
Noffsetn mastern ioffn mastertail vss nmos_lvt l=20n nfin=62

* wire load
Cwmasterp masterp vss {0.15f*wire*cspread}
Cwmastern mastern vss {0.15f*wire*cspread}
Cwmastertail mastertail vss {0.15f*wire*cspread}
Cwslavetail slavetail vss {0.15f*wire*cspread}
.ends rx_slicer
