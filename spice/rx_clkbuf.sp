* rx_clkbuf, placeholder until the block is drawn up
.subckt rx_clkbuf ckp ckn rst_n cka cka_b ckb ckb_b pha0 pha1 pha2 pha3 phb0 phb1 phb2 phb3 clk2g ibias vdd vss
.ends rx_clkbuf
