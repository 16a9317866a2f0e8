* Package of the bench supply, 0.5 nH and 0.1 ohm per rail
.subckt tb_package vdd_board vdd_die vss_die
rpkgp vdd_board vpkg {0.1*rspread}
lpkgp vpkg vdd_die 0.5n
rpkgn vss_die gpkg {0.1*rspread}
lpkgn gpkg 0 0.5n
.ends tb_package
