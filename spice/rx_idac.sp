* rx_idac, placeholder until the block is drawn up
.subckt rx_idac iref code0b0 code0b1 code0b2 code0b3 code0b4 code0b5 code0b6 code0b7 code0s code1b0 code1b1 code1b2 code1b3 code1b4 code1b5 code1b6 code1b7 code1s code2b0 code2b1 code2b2 code2b3 code2b4 code2b5 code2b6 code2b7 code2s code3b0 code3b1 code3b2 code3b3 code3b4 code3b5 code3b6 code3b7 code3s code4b0 code4b1 code4b2 code4b3 code4b4 code4b5 code4b6 code4b7 code4s code5b0 code5b1 code5b2 code5b3 code5b4 code5b5 code5b6 code5b7 code5s ioffp0 ioffn0 ioffp1 ioffn1 ioffp2 ioffn2 ioffp3 ioffn3 ioffp4 ioffn4 ioffp5 ioffn5 ibctle ibclk ibc2c0 ibc2c1 ibc2c2 ibc2c3 ibc2c4 ibc2c5 vdd vss
.ends rx_idac
