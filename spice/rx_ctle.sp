* rx_ctle: source-degenerated CTLE with switched RC boost
.subckt rx_ctle inp inn outp outn boost0 boost1 boost2 ibias vdd vss

* bias mirror, 1:2.25 into each tail
* 356 fins put the diode at the tails' current density
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=356

* supply-tracking share of the bias
* Three quarters of the diode current come from (vdd - V_GS)/3.4k, so the load drop
* rises with vdd and with fast process and the output common mode stays near 0.48 V.
* A plain copy of ibias let it follow vdd down to 0.42 V at ss, with no headroom left.
* 2 fins run the reference diode near 25 uA/fin, close to its zero-TC point
Rtrack vdd ztc {3.4k*rspread}
Nztc ztc ztc vss vss nmos_lvt l=20n nfin=2
* 1:3 into the PMOS mirror
Nztcmirror pmirror ztc vss vss nmos_lvt l=20n nfin=6
* 30 fins keep V_SG small, so the output stays saturated above the ibias diode
Npdiode pmirror pmirror vdd vdd pmos_lvt l=20n nfin=30
Npout ibias pmirror vdd vdd pmos_lvt l=20n nfin=30

* tails
* 800 fins at 0.4 mA run near gm/ID 30, so V_DSAT stays close to the kit's floor
Ntailp sp ibias vss vss nmos_lvt l=20n nfin=800
Ntailn sn ibias vss vss nmos_lvt l=20n nfin=800

* input pair
* 500 fins give gm/ID about 27 at 0.4 mA for a low V_DSAT, 15 fF of gate on each tap
Ninp outn inp sp vss nmos_slvt l=20n nfin=500
Ninn outp inn sn vss nmos_slvt l=20n nfin=500

* loads
* The cross resistor trims the differential gain without moving the common mode.
Rloadp vdd outp {515*rspread}
Rloadn vdd outn {515*rspread}
Rcross outp outn {2600*rspread}

* degeneration resistor
* fixed for every code, so the DC gain and the held outer level do not move with boost
Rdegen sp sn {650*rspread}

* degeneration capacitors, fixed part
Cdegen sp sn {30f*cspread}

* boost capacitors, binary weighted
* Each switch floats between two series capacitors. Its nodes follow the source
* nodes through 200k, so an off switch keeps its gate 0.2 V below its channel and
* does not leak when the sources swing (nodes held at vss did, and skewed the levels).
* Switch fins scale with the capacitance.
Cbit0p sp bit0p {80f*cspread}
Cbit0n sn bit0n {80f*cspread}
Nbit0 bit0p boost0 bit0n vss nmos_slvt l=20n nfin=100
Rbit0p bit0p sp {200k*rspread}
Rbit0n bit0n sn {200k*rspread}

Cbit1p sp bit1p {160f*cspread}
Cbit1n sn bit1n {160f*cspread}
Nbit1 bit1p boost1 bit1n vss nmos_slvt l=20n nfin=200
Rbit1p bit1p sp {200k*rspread}
Rbit1n bit1n sn {200k*rspread}

Cbit2p sp bit2p {320f*cspread}
Cbit2n sn bit2n {320f*cspread}
Nbit2 bit2p boost2 bit2n vss nmos_slvt l=20n nfin=400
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
