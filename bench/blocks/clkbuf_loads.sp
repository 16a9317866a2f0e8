* rx_clkbuf testbench loads: both banks' slicers and demultiplexers on their own supply

Vload vdd_load 0 PWL(0 0 20p {vdd})

* The three slicers and the three demultiplexers of a bank see the same nets, so they run
* alike. We simulate one of each a bank, and an F source draws the other two's current from
* every shared net, which gives the clock buffer exactly the same load for about half the CPU.

* slicers at the input common mode with 20 mV of input, offset currents off, biases from current sources
Vsinp sinp_src 0 0.46
Vsinn sinn_src 0 0.44
Rsinp sinp_src sinp 1k
Rsinn sinn_src sinn 1k

Vsa_sinp sinp sa_sinp 0
Vsa_sinn sinn sa_sinn 0
Vsa_ckb cka_b sa_ckb 0
Vsa_ck cka sa_ck 0
Xsl0 sa_sinp sa_sinn sa_ckb sa_ck 0 0 slb0 so0p so0n vdd_load 0 rx_slicer
Fsa_sinp sinp 0 Vsa_sinp 2
Fsa_sinn sinn 0 Vsa_sinn 2
Fsa_ckb cka_b 0 Vsa_ckb 2
Fsa_ck cka 0 Vsa_ck 2

Vsb_sinp sinp sb_sinp 0
Vsb_sinn sinn sb_sinn 0
Vsb_ckb ckb_b sb_ckb 0
Vsb_ck ckb sb_ck 0
Xsl3 sb_sinp sb_sinn sb_ckb sb_ck 0 0 slb3 so3p so3n vdd_load 0 rx_slicer
Fsb_sinp sinp 0 Vsb_sinp 2
Fsb_sinn sinn 0 Vsb_sinn 2
Fsb_ckb ckb_b 0 Vsb_ckb 2
Fsb_ck ckb 0 Vsb_ck 2

Islb0 0 slb0 {50u/rspread}
Rslb0 slb0 0 1Meg
Islb3 0 slb3 {50u/rspread}
Rslb3 slb3 0 1Meg

* rx_cml2cmos inputs, 1.5 fF a side, and the wire
Cso0p so0p 0 {1.5f+1f*wire*cspread}
Cso0n so0n 0 {1.5f+1f*wire*cspread}
Cso3p so3p 0 {1.5f+1f*wire*cspread}
Cso3n so3n 0 {1.5f+1f*wire*cspread}

* demultiplexers with static data
Vdata data_src 0 0
Rdata data_src data 1k

Vda_d data da_d 0
Vda_0 pha0 da_0 0
Vda_1 pha1 da_1 0
Vda_2 pha2 da_2 0
Vda_3 pha3 da_3 0
Xdm0 da_d da_0 da_1 da_2 da_3 qa0 qa1 qa2 qa3 vdd_load 0 rx_demux
Fda_d data 0 Vda_d 2
Fda_0 pha0 0 Vda_0 2
Fda_1 pha1 0 Vda_1 2
Fda_2 pha2 0 Vda_2 2
Fda_3 pha3 0 Vda_3 2

Vdb_d data db_d 0
Vdb_0 phb0 db_0 0
Vdb_1 phb1 db_1 0
Vdb_2 phb2 db_2 0
Vdb_3 phb3 db_3 0
Xdm3 db_d db_0 db_1 db_2 db_3 qb0 qb1 qb2 qb3 vdd_load 0 rx_demux
Fdb_d data 0 Vdb_d 2
Fdb_0 phb0 0 Vdb_0 2
Fdb_1 phb1 0 Vdb_1 2
Fdb_2 phb2 0 Vdb_2 2
Fdb_3 phb3 0 Vdb_3 2

* logic clock pin
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
Xlogic 0 vdd_load clk2g logic_d logic_qn DFFHQNx1_ASAP7_75t_R
Vlogic logic_d 0 0

* wire between blocks
Cw_ckp ckp 0 {1f*wire*cspread}
Cw_ckn ckn 0 {1f*wire*cspread}
Cw_rst rst_n 0 {1f*wire*cspread}
Cw_ibias ibias 0 {1f*wire*cspread}
Cw_cka cka 0 {1f*wire*cspread}
Cw_ckab cka_b 0 {1f*wire*cspread}
Cw_ckb ckb 0 {1f*wire*cspread}
Cw_ckbb ckb_b 0 {1f*wire*cspread}
Cw_pha0 pha0 0 {1f*wire*cspread}
Cw_pha1 pha1 0 {1f*wire*cspread}
Cw_pha2 pha2 0 {1f*wire*cspread}
Cw_pha3 pha3 0 {1f*wire*cspread}
Cw_phb0 phb0 0 {1f*wire*cspread}
Cw_phb1 phb1 0 {1f*wire*cspread}
Cw_phb2 phb2 0 {1f*wire*cspread}
Cw_phb3 phb3 0 {1f*wire*cspread}
Cw_clk2g clk2g 0 {1f*wire*cspread}
