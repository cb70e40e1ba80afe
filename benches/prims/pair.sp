* Drain currents of the ABBA pair at equal bias

.param vdd=3.3

* SUPPLIES
vsupply vdd 0 {vdd}
vsource s 0 0
vsubstrate vss 0 0

* A AS A DIODE
iin vdd ain 10u
vda ain da 0
vga ga da 0

* B AT THE SAME POTENTIALS
* The gate shares A's potential and the drain copies V(da), so only the layout can part the currents.
vgb gb ga 0
edb bin 0 da 0 1
vdb bin db 0

xdut da db ga gb s vss pair_abba

.control
set num_threads=1

* The record reader wants a table, so the input steps around 10 uA and the figure is read at 10 uA.
dc iin 9u 11u 1u
let ia = i(vda)
let ib = i(vdb)
set wr_singlescale
set wr_vecnames
wrdata pair.txt ia ib
.endc

.end
