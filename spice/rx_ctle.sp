* rx_ctle: source-degenerated CTLE with switched RC boost
.subckt rx_ctle inp inn outp outn boost0 boost1 boost2 ibias vdd vss

* bias mirror, 1:2.25 into each tail
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=356 ; the tails' current density

* supply-tracking share of the bias
* Three quarters of the diode current come from (vdd - V_GS)/3.4k, so the load drop
* rises with vdd and with fast process and the output common mode stays near 0.48 V.
* A plain copy of ibias let it follow vdd down to 0.42 V at ss, with no headroom left.
Rtrack vdd ztc {3.4k*rspread} ; sets the size of the share
Nztc ztc ztc vss vss nmos_lvt l=20n nfin=2 ; near 25 uA/fin, close to its zero-TC point
Nztcmirror pmirror ztc vss vss nmos_lvt l=20n nfin=6 ; 1:3 into the PMOS mirror
Npdiode pmirror pmirror vdd vdd pmos_lvt l=20n nfin=30 ; small V_SG keeps Npout saturated
Npout ibias pmirror vdd vdd pmos_lvt l=20n nfin=30

* tails
Ntailp sp ibias vss vss nmos_lvt l=20n nfin=800 ; gm/ID near 30 at 0.4 mA, V_DSAT near the kit's floor
Ntailn sn ibias vss vss nmos_lvt l=20n nfin=800

* input pair
* 800 fins keep the pair in weak inversion through the current of a full step, so its V_DSAT
* grows less there, and its lower V_GS lifts the sources by about 15 mV for the tails.
Ninp outn inp sp vss nmos_slvt l=20n nfin=800
Ninn outp inn sn vss nmos_slvt l=20n nfin=800

* loads
* There is no resistor across the outputs. The pair's signal current is then the output
* swing over the whole load, the least for the load drop that the common mode allows, and
* the outer levels compress the least at speed.
Rloadp vdd outp {515*rspread} ; 0.2 V of drop at 0.4 mA, output common mode 0.47 V
Rloadn vdd outn {515*rspread}

* degeneration
* The resistor is fixed for every code, so the DC gain and the held outer level do not move
* with boost.
Rdegen sp sn {1040*rspread} ; DC gain -1.0 dB to 0 dB from the taps over the corners
Cdegen sp sn {14f*cspread} ; the whole capacitance at code 0

* boost capacitors, binary weighted
* Each switch floats between two series capacitors. Its nodes follow the source
* nodes through 200k, so an off switch keeps its gate 0.2 V below its channel and
* does not leak when the sources swing (nodes held at vss did, and skewed the levels).
Cbit0p sp bit0p {30f*cspread} ; 15 fF between the sources
Cbit0n sn bit0n {30f*cspread}
Nbit0 bit0p boost0 bit0n vss nmos_slvt l=20n nfin=56 ; fins in step with the capacitance
Rbit0p bit0p sp {200k*rspread} ; far above the switch's impedance at 1 GHz
Rbit0n bit0n sn {200k*rspread}

Cbit1p sp bit1p {58f*cspread} ; 29 fF between the sources
Cbit1n sn bit1n {58f*cspread}
Nbit1 bit1p boost1 bit1n vss nmos_slvt l=20n nfin=112
Rbit1p bit1p sp {200k*rspread}
Rbit1n bit1n sn {200k*rspread}

Cbit2p sp bit2p {117f*cspread} ; 58.5 fF between the sources, 10.5 dB at code 7 at ss_hot
Cbit2n sn bit2n {117f*cspread}
Nbit2 bit2p boost2 bit2n vss nmos_slvt l=20n nfin=224
Rbit2p bit2p sp {200k*rspread}
Rbit2n bit2n sn {200k*rspread}

* local wiring
Cwztc ztc vss {0.15f*wire*cspread}
Cwpmirror pmirror vss {0.15f*wire*cspread}
Cwsp sp vss {0.15f*wire*cspread}
Cwsn sn vss {0.15f*wire*cspread}
Cwbit0p bit0p vss {0.15f*wire*cspread}
Cwbit0n bit0n vss {0.15f*wire*cspread}
Cwbit1p bit1p vss {0.15f*wire*cspread}
Cwbit1n bit1n vss {0.15f*wire*cspread}
Cwbit2p bit2p vss {0.15f*wire*cspread}
Cwbit2n bit2n vss {0.15f*wire*cspread}

.ends rx_ctle
