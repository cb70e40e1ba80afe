* Study gate 2, multipliers with their attenuators, replica, summing nodes and mirror

.param vdd=3.3 vmid=1.65 hold=1.4

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* INPUTS
vx x 0 0
vy y 0 0
ek k 0 vol='vmid+v(x)'
ekb kb 0 vol='vmid-v(x)'
ep p 0 vol='vmid+v(y)'

* ONE MULTIPLIER DRIVEN
xm1 vdd vss p k kb sa1 sb1 mult
xm2 vdd vss vmid vmid vmid sa1 sb1 mult
xm3 vdd vss vmid vmid vmid sa1 sb1 mult
xm4 vdd vss vmid vmid vmid sa1 sb1 mult
xreplica1 vdd vss vmid reference1 replica
xgrounda1 vdd vss vbp reference1 sa1 adrain1 ground
xgroundb1 vdd vss vbp reference1 sb1 sum1 ground
xmirrorin1 adrain1 adrain1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xmirrorout1 sum1 adrain1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1

* FOUR DRIVEN ALIKE
xn1 vdd vss p k kb sa4 sb4 mult
xn2 vdd vss p k kb sa4 sb4 mult
xn3 vdd vss p k kb sa4 sb4 mult
xn4 vdd vss p k kb sa4 sb4 mult
xreplica4 vdd vss vmid reference4 replica
xgrounda4 vdd vss vbp reference4 sa4 adrain4 ground
xgroundb4 vdd vss vbp reference4 sb4 sum4 ground
xmirrorin4 adrain4 adrain4 vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xmirrorout4 sum4 adrain4 vdd vdd sg13_hv_pmos w=2u l=1u ng=1

* IDEAL LOAD
* The summing node sits at the load's quiescent level, so the current into
* it is the product current without the load's own error.
vsum1 sum1 0 {hold}
vsum4 sum4 0 {hold}

.options reltol=1e-5

.control
set num_threads=1
op
print v(sa1)-v(reference1) v(sb1)-v(reference1)
dc vx -0.8 0.8 0.05 vy -0.8 0.8 0.05
let out1 = i(vsum1)
let out4 = i(vsum4)
let deltaa = v(sa1)-v(reference1)
let deltab = v(sb1)-v(reference1)
set wr_singlescale
set wr_vecnames
wrdata window.txt x y out1 out4 deltaa deltab
.endc

.end
