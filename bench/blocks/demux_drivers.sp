* Drivers and loads shared by the cml2cmos and demux testbenches

* 2 GHz phase driver, sized for the clock pins of three demultiplexers as in the lane
.subckt demux_clock_driver in out vdd vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3
Nn2 out mid vss vss nmos_lvt l=20n nfin=6
Np2 out mid vdd vdd pmos_lvt l=20n nfin=8
.ends demux_clock_driver

* data driver whose last stage matches the cml2cmos output inverter
.subckt demux_data_driver in out vdd vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3
Nn2 out mid vss vss nmos_slvt l=20n nfin=5
Np2 out mid vdd vdd pmos_slvt l=20n nfin=8
.ends demux_data_driver

* logic input on each q, plus the wire between blocks
.subckt demux_q_load q clk vdd vss
Xff vss vdd clk q qn DFFHQNx1_ASAP7_75t_R
Cw q vss {1f*wire*cspread}
.ends demux_q_load
