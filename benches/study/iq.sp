* Supply current of one A2U with every input at vmid

.param vdd=3.3 vmid=1.65

* SUPPLIES AND BIAS
* The bias diode draws from its own supply so that vdd carries the A2U alone.
vdd vdd 0 {vdd}
vbias biassupply 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp biassupply biassupply sg13_hv_pmos w=1u l=2u ng=1
vcol col 0 {vdd}
vcolb colb 0 0

* UNIT
xunit vdd vss vmid vbp vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid vmid col colb out a2u
cbus out 0 1p

.control
set num_threads=1
op
print -i(vdd)*1e6
let iq_ua = -i(vdd)*1e6
echo "iq_ua = $&iq_ua"
.endc

.end
