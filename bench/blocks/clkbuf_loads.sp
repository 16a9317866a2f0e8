* rx_clkbuf testbench loads: both banks' slicers and demultiplexers on their own supply

Vload vdd_load 0 PWL(0 0 20p {vdd})

* slicers at the input common mode with 20 mV of input, offset currents off, biases from current sources
Vsinp sinp_src 0 0.46
Vsinn sinn_src 0 0.44
Rsinp sinp_src sinp 1k
Rsinn sinn_src sinn 1k
Xsl0 sinp sinn cka_b cka 0 0 slb0 so0p so0n vdd_load 0 rx_slicer
Xsl1 sinp sinn cka_b cka 0 0 slb1 so1p so1n vdd_load 0 rx_slicer
Xsl2 sinp sinn cka_b cka 0 0 slb2 so2p so2n vdd_load 0 rx_slicer
Xsl3 sinp sinn ckb_b ckb 0 0 slb3 so3p so3n vdd_load 0 rx_slicer
Xsl4 sinp sinn ckb_b ckb 0 0 slb4 so4p so4n vdd_load 0 rx_slicer
Xsl5 sinp sinn ckb_b ckb 0 0 slb5 so5p so5n vdd_load 0 rx_slicer
Islb0 0 slb0 {50u/rspread}
Rslb0 slb0 0 1Meg
Islb1 0 slb1 {50u/rspread}
Rslb1 slb1 0 1Meg
Islb2 0 slb2 {50u/rspread}
Rslb2 slb2 0 1Meg
Islb3 0 slb3 {50u/rspread}
Rslb3 slb3 0 1Meg
Islb4 0 slb4 {50u/rspread}
Rslb4 slb4 0 1Meg
Islb5 0 slb5 {50u/rspread}
Rslb5 slb5 0 1Meg

* rx_cml2cmos inputs, 1.5 fF a side, and the wire
Cso0p so0p 0 {1.5f+1f*wire*cspread}
Cso0n so0n 0 {1.5f+1f*wire*cspread}
Cso1p so1p 0 {1.5f+1f*wire*cspread}
Cso1n so1n 0 {1.5f+1f*wire*cspread}
Cso2p so2p 0 {1.5f+1f*wire*cspread}
Cso2n so2n 0 {1.5f+1f*wire*cspread}
Cso3p so3p 0 {1.5f+1f*wire*cspread}
Cso3n so3n 0 {1.5f+1f*wire*cspread}
Cso4p so4p 0 {1.5f+1f*wire*cspread}
Cso4n so4n 0 {1.5f+1f*wire*cspread}
Cso5p so5p 0 {1.5f+1f*wire*cspread}
Cso5n so5n 0 {1.5f+1f*wire*cspread}

* demultiplexers with static data
Vdata data_src 0 0
Rdata data_src data 1k
Xdm0 data pha0 pha1 pha2 pha3 qa0 qa1 qa2 qa3 vdd_load 0 rx_demux
Xdm1 data pha0 pha1 pha2 pha3 qa4 qa5 qa6 qa7 vdd_load 0 rx_demux
Xdm2 data pha0 pha1 pha2 pha3 qa8 qa9 qa10 qa11 vdd_load 0 rx_demux
Xdm3 data phb0 phb1 phb2 phb3 qb0 qb1 qb2 qb3 vdd_load 0 rx_demux
Xdm4 data phb0 phb1 phb2 phb3 qb4 qb5 qb6 qb7 vdd_load 0 rx_demux
Xdm5 data phb0 phb1 phb2 phb3 qb8 qb9 qb10 qb11 vdd_load 0 rx_demux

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
