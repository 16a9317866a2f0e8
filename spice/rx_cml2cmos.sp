* rx_cml2cmos: slicer CML output to a rail-to-rail bit
.subckt rx_cml2cmos inp inn out ibias vdd vss

* bias
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 ; 12.5 uA a fin keeps the diode near threshold
Ntail tail ibias vss vss nmos_lvt l=20n nfin=8 ; 100 uA, twice the reference: 150 uA gave 7 ps of duty error at ss with low resistors

* input pair: inp steers the pull-down mirror, inn the pull-up mirror
Nin_p dn inp tail vss nmos_slvt l=20n nfin=8 ; slvt holds the tail above 0.1 V with a 0.55 V high level, 0.45 fF of gate
Nin_n dp inn tail vss nmos_slvt l=20n nfin=8

* mirrors onto mid
Npdiode_p dp dp vdd vdd pmos_lvt l=20n nfin=8 ; 150 uA at about 0.45 V of gate drive
Npdiode_n dn dn vdd vdd pmos_lvt l=20n nfin=8
Npup mid dp vdd vdd pmos_lvt l=20n nfin=8 ; 1:1, pulls mid up when inn is high
Npmirror nd dn vdd vdd pmos_lvt l=20n nfin=8 ; 1:1 into the nmos diode
Nndiode nd nd vss vss nmos_lvt l=20n nfin=6
Ndown mid nd vss vss nmos_lvt l=20n nfin=6 ; 1:1, pulls mid down when inp is high

* output inverter
Nout_n out mid vss vss nmos_slvt l=20n nfin=5 ; slvt switches early on the partial swing of mid
Nout_p out mid vdd vdd pmos_slvt l=20n nfin=8 ; 8 to 5 balances rise and fall into the demux and 1 fF

Ctail tail vss {0.15f*wire*cspread}
Cdp dp vss {0.15f*wire*cspread}
Cdn dn vss {0.15f*wire*cspread}
Cnd nd vss {0.15f*wire*cspread}
Cmid mid vss {0.15f*wire*cspread}
.ends rx_cml2cmos
