* record of a vector that the run does not hold
.lib cornerMOShv.lib mos_tt
X1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
Vg g 0 DC 1
Vd d 0 DC 1
.control
set num_threads=1
op
wrdata record.txt i(vnone)
.endc
.end
