* rx_demux: 1:4 for one slicer output, retimed to ph0

* positive-edge TSPC flip-flop with a buffered output
.subckt rx_demux_dff d ck q vdd vss
Npd n1 d vdd vdd pmos_slvt l=20n nfin=4 ; slvt stack pulls x up early on a falling d, which sets the setup time
Npck x ck n1 vdd pmos_slvt l=20n nfin=4 ; as Npd, its leakage moves x by about 0.05 V over a phase at 105 C
Nnd x d vss vss nmos_lvt l=20n nfin=1 ; a rising d is never the critical edge

Npre y ck vdd vdd pmos_lvt l=20n nfin=1 ; precharge has the whole low phase
Nnx y x n2 vss nmos_slvt l=20n nfin=2 ; slvt answers a late x sooner, 2 fins discharge y before qb moves
Nnck n2 ck vss vss nmos_lvt l=20n nfin=2 ; as Nnx, the evaluating stack

Npy qb y vdd vdd pmos_lvt l=20n nfin=2 ; pulls qb up as soon as y falls
Nnck3 qb ck n3 vss nmos_lvt l=20n nfin=1 ; one fin limits the qb dip while y discharges
Nny n3 y vss vss nmos_lvt l=20n nfin=2 ; as Npy, so Nnck3 alone sets the pull-down

Nnq q qb vss vss nmos_lvt l=20n nfin=2 ; drives a kit flip-flop and 1 fF of wire
Npq q qb vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for equal rise and fall

* local wire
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

* hold delay for r0
* r0 takes c0 on the same ph0 edge that changes c0, so c0's clock-to-output alone was its
* hold margin, 8.3 ps at ff_cold. Four small inverters add about 15 ps there. The other
* flops of the rank take bits that changed 125 ps or more before the edge.
Nd1n c0b c0 vss vss nmos_lvt l=20n nfin=1 ; one fin each, about 3.7 ps a stage at ff_cold
Nd1p c0b c0 vdd vdd pmos_lvt l=20n nfin=1
Nd2n c0d c0b vss vss nmos_lvt l=20n nfin=1
Nd2p c0d c0b vdd vdd pmos_lvt l=20n nfin=1
Nd3n c0e c0d vss vss nmos_lvt l=20n nfin=1
Nd3p c0e c0d vdd vdd pmos_lvt l=20n nfin=1
Nd4n r0d c0e vss vss nmos_lvt l=20n nfin=1
Nd4p r0d c0e vdd vdd pmos_lvt l=20n nfin=1

* retiming rank on ph0
Xr0 r0d ph0 q0 vdd vss rx_demux_dff
Xr1 c1 ph0 q1 vdd vss rx_demux_dff
Xr2 c2 ph0 q2 vdd vss rx_demux_dff
Xr3 c3 ph0 q3 vdd vss rx_demux_dff

* local wire
Cc0 c0 vss {0.15f*wire*cspread}
Cc0b c0b vss {0.15f*wire*cspread}
Cc0d c0d vss {0.15f*wire*cspread}
Cc0e c0e vss {0.15f*wire*cspread}
Cr0d r0d vss {0.15f*wire*cspread}
Cc1 c1 vss {0.15f*wire*cspread}
Cc2 c2 vss {0.15f*wire*cspread}
Cc3 c3 vss {0.15f*wire*cspread}
.ends rx_demux
