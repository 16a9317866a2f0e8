* rx_demux, placeholder until the block is drawn up
.subckt rx_demux d ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss
.ends rx_demux
