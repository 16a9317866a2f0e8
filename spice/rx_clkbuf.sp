* rx_clkbuf, 8 GHz clock receiver, switch-clock drivers and 2 GHz phase dividers

* inverter
.subckt rx_clkbuf_inv a y vdd vss params: nf=1 pf=1
Np y a vdd vdd pmos_lvt l=20n nfin={pf} ; sized by each instance
Nn y a vss vss nmos_lvt l=20n nfin={nf}
.ends rx_clkbuf_inv

* two-input nand
* 4-fin series pair pulls down as fast as the nor's single 2-fin device
.subckt rx_clkbuf_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 ; one 2-fin device pulls up alone
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Nna y a mid vss nmos_lvt l=20n nfin=4
Nnb mid b vss vss nmos_lvt l=20n nfin=4
Cmid mid vss {0.15f*wire*cspread}
.ends rx_clkbuf_nand

* two-input nor
* 4-fin series pair pulls up as fast as the nand's single 2-fin device
.subckt rx_clkbuf_nor a b y vdd vss
Npa mid a vdd vdd pmos_lvt l=20n nfin=4
Npb y b mid vdd pmos_lvt l=20n nfin=4
Nna y a vss vss nmos_lvt l=20n nfin=2 ; one 2-fin device pulls down alone
Nnb y b vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {0.15f*wire*cspread}
.ends rx_clkbuf_nor

* static master-slave flop, rising edge, cleared while r is high (rn low)
* Static rather than TSPC so that every node has a DC path while the clock rests.
* The reset acts on the master's gate and on the slave keeper, so the clock-to-q
* path (slave switch and output inverter) is the same as in the set flop.
.subckt rx_clkbuf_dffr d ck r rn q vdd vss
Xck ck ckb vdd vss rx_clkbuf_inv nf=2 pf=2 ; local inverted clock for both pass pairs

* master, open while ck is low
Nmtn d ckb m1 vss nmos_lvt l=20n nfin=2 ; 2-fin pass pair writes m1 within a quarter period at ss
Nmtp d ck m1 vdd pmos_lvt l=20n nfin=2
Xm m1 rn m2 vdd vss rx_clkbuf_nand ; rn low forces m2 high, so q clears on the next high phase
Nmkp1 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 ; keepers stay at 1 fin so a pass pair overrides them
Nmkp2 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1
Nmkn2 m1 ck mk2 vss nmos_lvt l=20n nfin=1
Nmkn1 mk2 m2 vss vss nmos_lvt l=20n nfin=1

* slave, open while ck is high
Nstn m2 ck qb vss nmos_lvt l=20n nfin=2 ; clock-to-q path, matched in both flops
Nstp m2 ckb qb vdd pmos_lvt l=20n nfin=2
Xq qb q vdd vss rx_clkbuf_inv nf=2 pf=2 ; drives the next flop and one phase driver

* slave keeper, a clocked nand of q and rn
Nskpa sk1 q vdd vdd pmos_lvt l=20n nfin=1 ; keeper, 1 fin as in the master
Nskpb sk1 rn vdd vdd pmos_lvt l=20n nfin=1
Nskpc qb ck sk1 vdd pmos_lvt l=20n nfin=1
Nskna qb ckb sk2 vss nmos_lvt l=20n nfin=1
Nsknb sk2 q sk3 vss nmos_lvt l=20n nfin=1
Nsknc sk3 rn vss vss nmos_lvt l=20n nfin=1

* local wire
Cckb ckb vss {0.15f*wire*cspread}
Cm1 m1 vss {0.15f*wire*cspread}
Cm2 m2 vss {0.15f*wire*cspread}
Cmk1 mk1 vss {0.15f*wire*cspread}
Cmk2 mk2 vss {0.15f*wire*cspread}
Cqb qb vss {0.15f*wire*cspread}
Csk1 sk1 vss {0.15f*wire*cspread}
Csk2 sk2 vss {0.15f*wire*cspread}
Csk3 sk3 vss {0.15f*wire*cspread}
.ends rx_clkbuf_dffr

* the same flop, set while r is high (rn low)
.subckt rx_clkbuf_dffs d ck r rn q vdd vss
Xck ck ckb vdd vss rx_clkbuf_inv nf=2 pf=2 ; local inverted clock for both pass pairs

* master, open while ck is low
Nmtn d ckb m1 vss nmos_lvt l=20n nfin=2 ; 2-fin pass pair writes m1 within a quarter period at ss
Nmtp d ck m1 vdd pmos_lvt l=20n nfin=2
Xm m1 r m2 vdd vss rx_clkbuf_nor ; r high forces m2 low, so q sets on the next high phase
Nmkp1 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 ; keepers stay at 1 fin so a pass pair overrides them
Nmkp2 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1
Nmkn2 m1 ck mk2 vss nmos_lvt l=20n nfin=1
Nmkn1 mk2 m2 vss vss nmos_lvt l=20n nfin=1

* slave, open while ck is high
Nstn m2 ck qb vss nmos_lvt l=20n nfin=2 ; clock-to-q path, matched in both flops
Nstp m2 ckb qb vdd pmos_lvt l=20n nfin=2
Xq qb q vdd vss rx_clkbuf_inv nf=2 pf=2 ; drives the next flop and one phase driver

* slave keeper, a clocked nor of q and r
Nskpa sk1 q vdd vdd pmos_lvt l=20n nfin=1 ; keeper, 1 fin as in the master
Nskpb sk2 r sk1 vdd pmos_lvt l=20n nfin=1
Nskpc qb ck sk2 vdd pmos_lvt l=20n nfin=1
Nskna qb ckb sk3 vss nmos_lvt l=20n nfin=1
Nsknb sk3 q vss vss nmos_lvt l=20n nfin=1
Nsknc sk3 r vss vss nmos_lvt l=20n nfin=1

* local wire
Cckb ckb vss {0.15f*wire*cspread}
Cm1 m1 vss {0.15f*wire*cspread}
Cm2 m2 vss {0.15f*wire*cspread}
Cmk1 mk1 vss {0.15f*wire*cspread}
Cmk2 mk2 vss {0.15f*wire*cspread}
Cqb qb vss {0.15f*wire*cspread}
Csk1 sk1 vss {0.15f*wire*cspread}
Csk2 sk2 vss {0.15f*wire*cspread}
Csk3 sk3 vss {0.15f*wire*cspread}
.ends rx_clkbuf_dffs

* one bank's divide-by-four, a ring of four flops held at 0011 while r is high
.subckt rx_clkbuf_div ck r rn ph0 ph1 ph2 ph3 tap2 vdd vss
Xf0 q3 ck r rn q0 vdd vss rx_clkbuf_dffr ; two cleared and two set flops give 0011 in reset
Xf1 q0 ck r rn q1 vdd vss rx_clkbuf_dffr
Xf2 q1 ck r rn q2 vdd vss rx_clkbuf_dffs
Xf3 q2 ck r rn q3 vdd vss rx_clkbuf_dffs

* phase drivers
* The four drivers are equal and see equal loads, so the phases stay 125 ps apart.
* ph0 clocks five flops in each demux and ph1..ph3 one, so each of ph1..ph3 carries
* gate dummies for the other twelve flop clocks, sized so that the four phases match
* at ss_cold and ff_cold. Gates rather than capacitors, so the load tracks the demux.
Xb0a q0 p0 vdd vss rx_clkbuf_inv nf=4 pf=4 ; fan-out of 3 into the driver
Xb0b p0 ph0 vdd vss rx_clkbuf_inv nf=12 pf=12 ; 15 demux flop clocks and wire, about 9 fF
Xb1a q1 p1 vdd vss rx_clkbuf_inv nf=4 pf=4
Xb1b p1 ph1 vdd vss rx_clkbuf_inv nf=12 pf=12
Xb2a q2 p2 vdd vss rx_clkbuf_inv nf=4 pf=4
Xb2b p2 ph2 vdd vss rx_clkbuf_inv nf=12 pf=12
Xb3a q3 p3 vdd vss rx_clkbuf_inv nf=4 pf=4
Xb3b p3 ph3 vdd vss rx_clkbuf_inv nf=12 pf=12
Ndn1 vss ph1 vss vss nmos_lvt l=20n nfin=36 ; 3 n fins a flop clock
Ndp1 vdd ph1 vdd vdd pmos_slvt l=20n nfin=36 ; 3 slvt p fins a flop clock
Ndq1 vdd ph1 vdd vdd pmos_lvt l=20n nfin=12 ; 1 lvt p fin a flop clock
Ndn2 vss ph2 vss vss nmos_lvt l=20n nfin=36
Ndp2 vdd ph2 vdd vdd pmos_slvt l=20n nfin=36
Ndq2 vdd ph2 vdd vdd pmos_lvt l=20n nfin=12
Ndn3 vss ph3 vss vss nmos_lvt l=20n nfin=36
Ndp3 vdd ph3 vdd vdd pmos_slvt l=20n nfin=36
Ndq3 vdd ph3 vdd vdd pmos_lvt l=20n nfin=12

* tap for the logic clock, with dummies on q0, q1 and q3
Xt2 q2 tap2 vdd vss rx_clkbuf_inv nf=2 pf=2 ; drives the clk2g inverter
Xt0 q0 tap0 vdd vss rx_clkbuf_inv nf=2 pf=2 ; same load on every ring node
Xt1 q1 tap1 vdd vss rx_clkbuf_inv nf=2 pf=2
Xt3 q3 tap3 vdd vss rx_clkbuf_inv nf=2 pf=2

* local wire
Cq0 q0 vss {0.15f*wire*cspread}
Cq1 q1 vss {0.15f*wire*cspread}
Cq2 q2 vss {0.15f*wire*cspread}
Cq3 q3 vss {0.15f*wire*cspread}
Cp0 p0 vss {0.15f*wire*cspread}
Cp1 p1 vss {0.15f*wire*cspread}
Cp2 p2 vss {0.15f*wire*cspread}
Cp3 p3 vss {0.15f*wire*cspread}
Ct2 tap2 vss {0.15f*wire*cspread}
Ct0 tap0 vss {0.15f*wire*cspread}
Ct1 tap1 vss {0.15f*wire*cspread}
Ct3 tap3 vss {0.15f*wire*cspread}
.ends rx_clkbuf_div

.subckt rx_clkbuf ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibias vdd vss

* input termination
* 50 ohm per side to a decoupled centre tap, so the far die sets the common mode
Rtp ckp tap {50*rspread} ; matches the bench clock's 50 ohm source
Rtn ckn tap {50*rspread}
Ctap tap vss {500f*cspread} ; 40 ohm at 8 GHz, the tap holds through each period
Ctapw tap vss {0.15f*wire*cspread}

* bias
* diode at 12.5 uA per fin, tail at the same density for a 4x mirror (200 uA)
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 ; 12.5 uA a fin keeps the diode near 0.42 V
Ntail tail ibias vss vss nmos_lvt l=20n nfin=16 ; 4x mirror, 200 uA at the diode's density

* CML input pair
* slvt at 17 uA per fin so the source stays above 0.15 V at 0.45 V input common mode
Ninp cml_n ckp tail vss nmos_slvt l=20n nfin=12 ; slvt at 17 uA a fin keeps the tail above 0.15 V at 0.45 V common mode
Ninn cml_p ckn tail vss nmos_slvt l=20n nfin=12
* 1.5 kohm x 200 uA gives 0.3 V per side at every corner, since the tail tracks 1/rspread
Rlp cml_p vdd {1500*rspread} ; 0.3 V of swing per side
Rln cml_n vdd {1500*rspread}

* AC coupling into self-biased inverters
* The feedback resistor holds each first inverter at its own trip point, so the
* crossing follows the differential zero of the CML stage at every corner.
Ccp cml_p ac_p {10f*cspread} ; large against the 2-fin inverter's gate
Ccn cml_n ac_n {10f*cspread}
Xs1p ac_p s1_n vdd vss rx_clkbuf_inv nf=2 pf=2 ; small, so the coupling divider keeps 95 % of the swing
Xs1n ac_n s1_p vdd vss rx_clkbuf_inv nf=2 pf=2
Rfp s1_n ac_p {50k*rspread} ; with Ccp, a corner near 0.3 GHz, far below the clock, and settling within a few ns
Rfn s1_p ac_n {50k*rspread}
* Pull the two bias points about 2 mV apart. Without a clock the symmetric chain
* would otherwise rest at its metastable midpoint, where the dividers see a
* half-rail clock and the operating point fails. Costs about 0.1 ps of duty.
Rop ac_p vdd {10meg*rspread}
Ron ac_n vss {10meg*rspread}

* CMOS gain stages, cross-coupled to hold the two phases complementary
Xs2p s1_n s2_p vdd vss rx_clkbuf_inv nf=4 pf=6 ; fan-out of about 3
Xs2n s1_p s2_n vdd vss rx_clkbuf_inv nf=4 pf=6
Xx2p s2_p s2_n vdd vss rx_clkbuf_inv nf=1 pf=1 ; weak, so it pulls the phases together without slowing them
Xx2n s2_n s2_p vdd vss rx_clkbuf_inv nf=1 pf=1
Xs3p s2_p s3_n vdd vss rx_clkbuf_inv nf=14 pf=28 ; p-heavy ratio sets the duty of the switch clocks
Xs3n s2_n s3_p vdd vss rx_clkbuf_inv nf=14 pf=28
Xx3p s3_p s3_n vdd vss rx_clkbuf_inv nf=3 pf=4 ; a tenth of the stage it couples
Xx3n s3_n s3_p vdd vss rx_clkbuf_inv nf=3 pf=4

* switch-clock drivers
* cka and ckb carry 132 switch fins (ckr of three slicers), cka_b and ckb_b 252 (ckt)
Xda s3_n cka vdd vss rx_clkbuf_inv nf=30 pf=36 ; 13.0 ps edges at ss_hot
Xdb s3_p ckb vdd vss rx_clkbuf_inv nf=30 pf=36
Xdab s3_p cka_b vdd vss rx_clkbuf_inv nf=44 pf=52 ; 1.5x for the heavier ckt load
Xdbb s3_n ckb_b vdd vss rx_clkbuf_inv nf=44 pf=52

* divider clocks
* bank A's divider runs on cka falling and bank B's on ckb falling. The rings and the
* synchroniser have their own drivers, so both rings' clocks carry the same load.
Xdva s3_p divck_a vdd vss rx_clkbuf_inv nf=4 pf=4 ; four flop clocks
Xdvb s3_n divck_b vdd vss rx_clkbuf_inv nf=4 pf=4
Xsca s3_p synck_a vdd vss rx_clkbuf_inv nf=2 pf=2 ; two flop clocks
Xscb s3_n synck_b vdd vss rx_clkbuf_inv nf=2 pf=2

* reset synchroniser
* rst_n clears the three flops at once and is released through two flops on bank
* A's clock, then one flop on bank B's clock half an 8 GHz cycle later.
Xri1 rst_n rst_i vdd vss rx_clkbuf_inv nf=1 pf=1 ; one gate on the bench's rst_n
Xri2 rst_i rst_s vdd vss rx_clkbuf_inv nf=2 pf=2
Xsa1 rst_s synck_a rst_i rst_s sa1 vdd vss rx_clkbuf_dffr ; two flops on bank A's clock against metastability
Xsa2 sa1 synck_a rst_i rst_s sa2 vdd vss rx_clkbuf_dffr
Xsb sa2 synck_b rst_i rst_s sb vdd vss rx_clkbuf_dffr ; bank B half a cycle later
Xra sa2 ra vdd vss rx_clkbuf_inv nf=2 pf=2 ; r and rn for the four flops of a ring
Xran ra ra_n vdd vss rx_clkbuf_inv nf=2 pf=2
Xrb sb rb vdd vss rx_clkbuf_inv nf=2 pf=2
Xrbn rb rb_n vdd vss rx_clkbuf_inv nf=2 pf=2

* dividers
Xdiva divck_a ra ra_n pha0 pha1 pha2 pha3 ck2_i vdd vss rx_clkbuf_div ; pha2's tap makes clk2g
Xdivb divck_b rb rb_n phb0 phb1 phb2 phb3 tapb vdd vss rx_clkbuf_div

* logic clock, taken from pha2 before its driver
Xck2 ck2_i clk2g vdd vss rx_clkbuf_inv nf=4 pf=4 ; one kit flop clock and wire
* dummy load, matches the logic clock's inverter on bank B's tap
Xtb tapb tapb_o vdd vss rx_clkbuf_inv nf=4 pf=4

* local wire
Ctl tail vss {0.15f*wire*cspread}
Ccmp cml_p vss {0.15f*wire*cspread}
Ccmn cml_n vss {0.15f*wire*cspread}
Cacp ac_p vss {0.15f*wire*cspread}
Cacn ac_n vss {0.15f*wire*cspread}
Cs1p s1_p vss {0.15f*wire*cspread}
Cs1n s1_n vss {0.15f*wire*cspread}
Cs2p s2_p vss {0.15f*wire*cspread}
Cs2n s2_n vss {0.15f*wire*cspread}
Cs3p s3_p vss {0.15f*wire*cspread}
Cs3n s3_n vss {0.15f*wire*cspread}
Cdva divck_a vss {0.15f*wire*cspread}
Cdvb divck_b vss {0.15f*wire*cspread}
Csca synck_a vss {0.15f*wire*cspread}
Cscb synck_b vss {0.15f*wire*cspread}
Cri rst_i vss {0.15f*wire*cspread}
Crs rst_s vss {0.15f*wire*cspread}
Csa1 sa1 vss {0.15f*wire*cspread}
Csa2 sa2 vss {0.15f*wire*cspread}
Csb sb vss {0.15f*wire*cspread}
Cra ra vss {0.15f*wire*cspread}
Cran ra_n vss {0.15f*wire*cspread}
Crb rb vss {0.15f*wire*cspread}
Crbn rb_n vss {0.15f*wire*cspread}
Ctb tapb_o vss {0.15f*wire*cspread}
.ends rx_clkbuf
