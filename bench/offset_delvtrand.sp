* Jelvar offset bench: delvtrand moves the threshold of the kit's transistors
* Template: the offset bench fills in the fields between at-signs. Each pair is one device with
* the draw and one without, biased alike.
.include @HEADER@

vd d 0 {vdd/2}
vg g 0 {vdd/2}
vdp dp 0 {vdd/2}
vgp gp 0 {vdd/2}
Nplain d g 0 0 nmos_lvt l=20n nfin=8
Ndrawn d g 0 0 nmos_lvt l=20n nfin=8 delvtrand=@DRAW@
Npplain dp gp vdd vdd pmos_rvt l=20n nfin=8
Npdrawn dp gp vdd vdd pmos_rvt l=20n nfin=8 delvtrand=@DRAW@
vsup vdd 0 {vdd}

.control
@OSDI@
set num_threads=1
op
print @nplain[vth] @ndrawn[vth] @npplain[vth] @npdrawn[vth] > @DATA@
.endc
.end
