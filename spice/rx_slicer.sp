* rx_slicer: master-slave CML latch pair with its offset current injected in track

* master latch, track and regeneration pairs each switched to ground
.subckt rx_slicer_latch inp inn ckt ckr outp outn tail vdd vss

* loads
Rloadp outp vdd {1000*rspread} ; 0.39 V of hold swing from 0.39 mA at tt
Rloadn outn vdd {1000*rspread}

* track pair
* The offset range needs the pair linear to 300 mV, so it is degenerated rather than small.
Ntrackp outn inp sourcep vss nmos_slvt l=20n nfin=32 ; 7 uA a fin, slvt keeps it on at a 0.40 V input
Ntrackn outp inn sourcen vss nmos_slvt l=20n nfin=32
Rdegenp sourcep tail {500*rspread} ; 110 mV across it, 60 to 66 % of the pair current switched at 300 mV
Rdegenn sourcen tail {500*rspread}
Nswitcht tail ckt vss vss nmos_lvt l=20n nfin=60 ; 0.44 mA with 40 mV across it at tt

* regeneration pair
Nregenp outp outn regen vss nmos_lvt l=20n nfin=64 ; gm/ID near 18 at balance at tt, loop gain 2.5 at ss_hot
Nregenn outn outp regen vss nmos_lvt l=20n nfin=64
Nswitchr regen ckr vss vss nmos_lvt l=20n nfin=12 ; limits the hold current to about 0.39 mA at tt

* wire load
Cwsourcep sourcep vss {0.15f*wire*cspread}
Cwsourcen sourcen vss {0.15f*wire*cspread}
Cwregen regen vss {0.15f*wire*cspread}
.ends rx_slicer_latch

* slave latch
.subckt rx_slicer_slave inp inn ckt ckr outp outn tail vdd vss

* loads
Rloadp outp vdd {1000*rspread} ; as in the master
Rloadn outn vdd {1000*rspread}

* track pair
Ntrackp outn inp tail vss nmos_slvt l=20n nfin=8 ; the master swings fully, 8 fins pass it with little load
Ntrackn outp inn tail vss nmos_slvt l=20n nfin=8
* The cross capacitors cancel the track pair's Miller charge, which otherwise kicks the master
* towards the last decision just as it starts to regenerate. Each is the overlap charge of a
* 4-fin dummy, half the pair's size as two overlaps face the gate (0.09 fF at tt). A dummy
* transistor with drain and source tied stalls the transient at ff_cold, hence capacitors.
Cneutralp outp inp {0.09f*cspread}
Cneutraln outn inn {0.09f*cspread}
Nswitcht tail ckt vss vss nmos_lvt l=20n nfin=30 ; the slave needs no linear range, half the master's

* regeneration pair
Nregenp outp outn regen vss nmos_lvt l=20n nfin=64 ; as in the master
Nregenn outn outp regen vss nmos_lvt l=20n nfin=64
Nswitchr regen ckr vss vss nmos_lvt l=20n nfin=12

* wire load
Cwregen regen vss {0.15f*wire*cspread}
.ends rx_slicer_slave

.subckt rx_slicer inp inn ckt ckr ioffp ioffn outp outn vdd vss

* latches
xmaster inp inn ckt ckr masterp mastern mastertail vdd vss rx_slicer_latch
xslave masterp mastern ckr ckt outp outn slavetail vdd vss rx_slicer_slave

* offset mirrors
* The outputs return through the master's track switch, so the offset current stops in hold.
* Their sources ride on the tail, which makes the gain grow with the code and fade at the
* clock edge faster than the degenerated pair, so the trip point must be calibrated in operation.
Ndiodep ioffp ioffp vss vss nmos_lvt l=20n nfin=8 ; 16 uA a fin at full scale, 0.45 V on the pin
Ndioden ioffn ioffn vss vss nmos_lvt l=20n nfin=8
Noffsetp masterp ioffp mastertail vss nmos_lvt l=20n nfin=68 ; full scale reaches 300 mV at both slow corners
Noffsetn mastern ioffn mastertail vss nmos_lvt l=20n nfin=68

* wire load
Cwmasterp masterp vss {0.15f*wire*cspread}
Cwmastern mastern vss {0.15f*wire*cspread}
Cwmastertail mastertail vss {0.15f*wire*cspread}
Cwslavetail slavetail vss {0.15f*wire*cspread}
.ends rx_slicer
