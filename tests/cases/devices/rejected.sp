* device that the kit does not hold
.lib cornerMOShv.lib mos_tt
X1 d g 0 0 nokit w=1u l=1u ng=1
Vg g 0 DC 1
Vd d 0 DC 1
.control
set num_threads=1
op
.endc
.end
