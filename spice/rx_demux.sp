* rx_demux: 1:4 for one slicer output, retimed to ph0

* positive-edge TSPC flip-flop with a buffered output
.subckt rx_demux_dff d ck q vdd vss
Npd n1 d vdd vdd pmos_slvt l=20n nfin=4 ; slvt stack pulls x up early on a falling d, which sets the setup time
Npck x ck n1 vdd pmos_slvt l=20n nfin=4 ; as Npd, its leakage moves x by about 0.05 V over a phase at 105 C
Nnd x d vss vss nmos_lvt l=20n nfin=1 ; a rising d is never the critical edge

Npre y ck vdd vdd pmos_lvt l=20n nfin=1 ; precharge has the whole low phase
Nnx y x n2 vss nmos_slvt l=20n nfin=2 ; slvt answers a late x sooner, 2 fins discharge y before qb moves
Nnck n2 ck vss vss nmos_lvt l=20n nfin=2

Npy qb y vdd vdd pmos_lvt l=20n nfin=2
Nnck3 qb ck n3 vss nmos_lvt l=20n nfin=1 ; one fin limits the qb dip while y discharges
Nny n3 y vss vss nmos_lvt l=20n nfin=2

Nnq q qb vss vss nmos_lvt l=20n nfin=2 ; drives a kit flip-flop and 1 fF of wire
Npq q qb vdd vdd pmos_lvt l=20n nfin=3

Cn1 n1 vss {0.15f*wire*cspread}
Cx x vss {0.15f*wire*cspread}
Cy y vss {0.15f*wire*cspread}
Cn2 n2 vss {0.15f*wire*cspread}
Cqb qb vss {0.15f*wire*cspread}
Cn3 n3 vss {0.15f*wire*cspread}
.ends rx_demux_dff

.subckt rx_demux d ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss

* capture rank
Xc0 d ph0 c0 vdd vss rx_demux_dff
Xc1 d ph1 c1 vdd vss rx_demux_dff
Xc2 d ph2 c2 vdd vss rx_demux_dff
Xc3 d ph3 c3 vdd vss rx_demux_dff

* retiming rank on ph0
Xr0 c0 ph0 q0 vdd vss rx_demux_dff
Xr1 c1 ph0 q1 vdd vss rx_demux_dff
Xr2 c2 ph0 q2 vdd vss rx_demux_dff
Xr3 c3 ph0 q3 vdd vss rx_demux_dff

Cc0 c0 vss {0.15f*wire*cspread}
Cc1 c1 vss {0.15f*wire*cspread}
Cc2 c2 vss {0.15f*wire*cspread}
Cc3 c3 vss {0.15f*wire*cspread}
.ends rx_demux
