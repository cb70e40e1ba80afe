* Output currents of the 1:1:2 mirror at the diode voltage

.param vdd=3.3

* SUPPLIES
vsupply vdd 0 {vdd}
vsource s 0 {vdd}

* INPUT
iin din 0 10u
vd d din 0

* OUTPUTS AT V(d)
e1 o1in 0 d 0 1
v1 o1 o1in 0
e2 o2in 0 d 0 1
v2 o2 o2in 0

xdut d o1 o2 s vdd mirror_112

.control
set num_threads=1

* The record reader wants a table, so the input steps around 10 uA and the figure is read at 10 uA.
dc iin 9u 11u 1u
let iin = i(vd)
let io1 = i(v1)
let io2 = i(v2)
set wr_singlescale
set wr_vecnames
wrdata mirror.txt iin io1 io2
.endc

.end
