* Window grid of the A2U, one multiplier driven and four driven alike

.param vdd=3.3 vmid=1.65

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
vcol col 0 {vdd}
vcolb colb 0 0

* INPUTS
vx x 0 0
vy y 0 0
ek k 0 vol='vmid+v(x)'
ekb kb 0 vol='vmid-v(x)'
ep p 0 vol='vmid+v(y)'

* UNITS
xone vdd vss vmid vbp k kb vmid vmid vmid vmid vmid vmid p vmid vmid vmid col colb out1 a2u
xfour vdd vss vmid vbp k kb k kb k kb k kb p p p p col colb out4 a2u

* COLUMN BUS
cbus1 out1 0 1p
cbus4 out4 0 1p

.options reltol=1e-5

.control
set num_threads=1
dc vx -0.8 0.8 0.05 vy -0.8 0.8 0.05
let out1 = v(out1)
let out4 = v(out4)
set wr_singlescale
set wr_vecnames
wrdata window.txt x y out1 out4
.endc

.end
