* rx_ctle, placeholder until the block is drawn up
.subckt rx_ctle inp inn outp outn boost0 boost1 boost2 ibias vdd vss
.ends rx_ctle
