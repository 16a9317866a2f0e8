* rx_cml2cmos, placeholder until the block is drawn up
.subckt rx_cml2cmos inp inn out ibias vdd vss
.ends rx_cml2cmos
