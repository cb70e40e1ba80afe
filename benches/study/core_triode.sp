* Study gate 1, triode pair alone with ideal nodes

.param vmid=1.65 level=0.081 attenuation=0.085

* INPUTS
vx x 0 0
vy y 0 0
ek k 0 vol='vmid+v(x)'
ekb kb 0 vol='vmid-v(x)'

* IDEAL NODES
* The source follows the attenuated pixel; both drains sit at the replica level.
esource source 0 vol='level+attenuation*v(y)'
vtrue sa 0 {level}
vcomp sb 0 {level}

* PAIR
xtrue sa k source 0 sg13_hv_nmos w=0.3u l=3u ng=1
xcomp sb kb source 0 sg13_hv_nmos w=0.3u l=3u ng=1

.options reltol=1e-5

.control
set num_threads=1
dc vx -0.8 0.8 0.05 vy -0.8 0.8 0.05
let out1 = i(vcomp)-i(vtrue)
set wr_singlescale
set wr_vecnames
wrdata window.txt x y out1
.endc

.end
