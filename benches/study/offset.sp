* Output of the A2U with every input at vmid, for the mismatch offset

.param vdd=3.3 vmid=1.65

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
vcol col 0 {vdd}
vcolb colb 0 0

* UNIT AND BUS
xunit vdd vss vmid vbp vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid col colb out a2u
cbus out 0 1p

.control
set num_threads=1
op
let vout_v = v(out)
echo "vout_v = $&vout_v"
.endc

.end
