* rx_cml2cmos: slicer CML output to a rail-to-rail bit
.subckt rx_cml2cmos inp inn out ibias vdd vss

* bias
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 ; diode, 12.5 uA a fin keeps it near threshold
Ntail tail ibias vss vss nmos_lvt l=20n nfin=12 ; 100 uA, twice the reference

* input pair
Ninp dp inn tail vss nmos_slvt l=20n nfin=8 ; slvt keeps the tail above 0.1 V with a 0.55 V high level
Ninn dn inp tail vss nmos_slvt l=20n nfin=8

* pmos diodes and mirrors
Npdp dp dp vdd vdd pmos_lvt l=20n nfin=8
Npdn dn dn vdd vdd pmos_lvt l=20n nfin=8
Npup mid dp vdd vdd pmos_lvt l=20n nfin=8 ; pulls mid up when inp is high
Npdm nd dn vdd vdd pmos_lvt l=20n nfin=8
Nndm nd nd vss vss nmos_lvt l=20n nfin=6
Ndown mid nd vss vss nmos_lvt l=20n nfin=6 ; pulls mid down when inn is high

* restoring inverters
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6

* local wiring
Ctail tail vss {0.15f*wire*cspread}
Cdp dp vss {0.15f*wire*cspread}
Cdn dn vss {0.15f*wire*cspread}
Cnd nd vss {0.15f*wire*cspread}
Cmid mid vss {0.15f*wire*cspread}
.ends rx_cml2cmos
