* rx_slicer: master-slave CML latch pair with its offset current injected in track

* bias reference, the gate line of every current source in the slicer
* The resistor puts the diode's drain 0.15 V below its gate, so the reference runs near the
* V_DS of the sources (0.12 V to 0.25 V) and not at a full V_GS, where DIBL would set every
* source 5 to 15 % low.
.subckt rx_slicer_bias bias vss
Rshift bias biasdrain {3k*rspread}
* Ten 2-fin units: each transistor draws its own threshold offset, so ten units move the line by
* about a third as much as one 20-fin device would.
Nreferenceu0 biasdrain bias vss vss nmos_lvt l=20n nfin=2 ; 2.5 uA a fin, the density of every source
Nreferenceu1 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu2 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu3 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu4 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu5 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu6 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu7 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu8 biasdrain bias vss vss nmos_lvt l=20n nfin=2
Nreferenceu9 biasdrain bias vss vss nmos_lvt l=20n nfin=2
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
Ntrackp outn inp tail vss nmos_slvt l=20n nfin=8 ; the master swings fully, 8 fins pass it with little load
Ntrackn outp inn tail vss nmos_slvt l=20n nfin=8
* The cross capacitors cancel the track pair's Miller charge, which otherwise kicks the master
* towards the last decision just as it starts to regenerate. Each is the overlap charge of a
* 4-fin device, half the pair's size as two overlaps face the gate (0.09 fF at tt).
Cneutralp outp inp {0.09f*cspread}
Cneutraln outn inn {0.09f*cspread}
Nswitcht tail ckt tailsource vss nmos_lvt l=20n nfin=20
Nsourcetu0 tailsource bias vss vss nmos_lvt l=20n nfin=10 ; 12 units, 6 times the reference
Nsourcetu1 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu2 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu3 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu4 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu5 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu6 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu7 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu8 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu9 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu10 tailsource bias vss vss nmos_lvt l=20n nfin=10
Nsourcetu11 tailsource bias vss vss nmos_lvt l=20n nfin=10

* regeneration pair
* The pair is cut into eight units a side for the same reason: a slave whose two halves differ
* by more than it holds turns the master's decision over at the hand-over.
Nregenpu0 outp outn regen vss nmos_slvt l=20n nfin=8 ; 8 units of 8 fins a side, 64 fins as in the master
Nregenpu1 outp outn regen vss nmos_slvt l=20n nfin=8
Nregenpu2 outp outn regen vss nmos_slvt l=20n nfin=8
Nregenpu3 outp outn regen vss nmos_slvt l=20n nfin=8
Nregenpu4 outp outn regen vss nmos_slvt l=20n nfin=8
Nregenpu5 outp outn regen vss nmos_slvt l=20n nfin=8
Nregenpu6 outp outn regen vss nmos_slvt l=20n nfin=8
Nregenpu7 outp outn regen vss nmos_slvt l=20n nfin=8
Nregennu0 outn outp regen vss nmos_slvt l=20n nfin=8
Nregennu1 outn outp regen vss nmos_slvt l=20n nfin=8
Nregennu2 outn outp regen vss nmos_slvt l=20n nfin=8
Nregennu3 outn outp regen vss nmos_slvt l=20n nfin=8
Nregennu4 outn outp regen vss nmos_slvt l=20n nfin=8
Nregennu5 outn outp regen vss nmos_slvt l=20n nfin=8
Nregennu6 outn outp regen vss nmos_slvt l=20n nfin=8
Nregennu7 outn outp regen vss nmos_slvt l=20n nfin=8
* The regeneration switch is slvt so that it conducts before the track switch opens. With
* an lvt switch both were nearly off where the clocks cross, and in that gap both outputs
* drifted up to vdd and lost a third of the held difference.
Nswitchr regen ckr regensource vss nmos_slvt l=20n nfin=24 ; the master's size
Nsourceru0 regensource bias vss vss nmos_lvt l=20n nfin=12 ; 12 units, 7.2 times the reference
Nsourceru1 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru2 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru3 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru4 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru5 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru6 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru7 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru8 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru9 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru10 regensource bias vss vss nmos_lvt l=20n nfin=12
Nsourceru11 regensource bias vss vss nmos_lvt l=20n nfin=12
* When the regeneration switch opens, the regeneration node floats up and its step reaches the
* high output through the on device's gate capacitance, 20 mV above vdd. 6 fF slows the step
* and keeps the output within 10 mV of vdd.
Chandover regen vss {6f*cspread}

* wire load
Cwtailsource tailsource vss {0.15f*wire*cspread}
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
