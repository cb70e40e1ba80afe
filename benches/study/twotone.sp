* Two-tone test of the A2U, x at 2.5 kHz on multiplier 1 and y at 20 kHz on its pixel

.param vdd=3.3 vmid=1.65

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
vcol col 0 {vdd}
vcolb colb 0 0

* TONES
vk k 0 sin({vmid} 0.6 2.5k)
vkb kb 0 sin({vmid} -0.6 2.5k)
vp p 0 sin({vmid} 0.6 20k)

* UNIT AND BUS
xunit vdd vss vmid vbp k kb vmid vmid vmid vmid vmid vmid p vmid vmid vmid col colb out a2u
cbus out 0 1p

.options reltol=1e-5

.control
set num_threads=1
tran 0.1u 500u 0 0.2u
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt out
.endc

.end
