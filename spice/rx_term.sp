* rx_term, placeholder until the block is drawn up
.subckt rx_term padp padn tapp tapn vcm vdd vss
.ends rx_term
