* rx_slicer, placeholder until the block is drawn up
.subckt rx_slicer inp inn ckt ckr ioffp ioffn outp outn vdd vss
.ends rx_slicer
