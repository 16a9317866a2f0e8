* Package of the bench supply, 0.5 nH and 0.1 ohm per rail
.subckt tb_package vdd_board vdd_die vss_die
rpkgp vdd_board vpkg {0.1*rspread}
lpkgp vpkg vdd_die 0.5n
rpkgn vss_die gpkg {0.1*rspread}
lpkgn gpkg 0 0.5n
.ends tb_package

* On-die decoupling of rx_lane, for benches that build the slice without the lane top
.subckt tb_die_decap vdd vss
cdec0 vdd vss {100p*cspread}
cdec1 vdd dmp {200p*cspread}
rdec1 dmp vss {1.5*rspread}
.ends tb_die_decap
