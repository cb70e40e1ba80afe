* Settling of the A2U onto the column bus from the opposite end of its range

.param vdd=3.3 vmid=1.65 start=1.0 low=1.0 high=2.0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* OUTPUT SWITCH
vcol col 0 pwl(0 0 1u 0 1.01u {vdd})
vcolb colb 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* FULL-SCALE PRODUCT ON MULTIPLIER 1
vk k 0 {vmid+0.6}
vkb kb 0 {vmid-0.6}
vp p 0 {vmid+0.6}

* UNIT AND BUS
* The bus holds what the previous PE left, the far end of the output range.
xunit vdd vss vmid vbp k kb vmid vmid vmid vmid vmid vmid p vmid vmid vmid col colb out a2u
cbus out 0 1p
.ic v(out)={start}

* RANGE
elow lowlevel 0 vol={low}
ehigh highlevel 0 vol={high}

.options reltol=1e-5

.control
set num_threads=1
tran 2n 10u 0 10n
let col = v(col)
let out = v(out)
let low = v(lowlevel)
let high = v(highlevel)
set wr_singlescale
set wr_vecnames
wrdata settle.txt col out low high
.endc

.end
