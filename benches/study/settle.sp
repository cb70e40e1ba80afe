* Settling of the A2U onto the column bus from the opposite end of its output range

.param vdd=3.3 vmid=1.65 full=0.6

* SUPPLIES AND BIAS
* The range, the previous PEs and each unit have references of their own, so
* that the kick of a switch on vbp moves neither the range nor the other bus.
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vmid}
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
ibiasprevious vbpprevious 0 1u
xreferenceprevious vbpprevious vbpprevious vdd vdd sg13_hv_pmos w=1u l=2u ng=1
ibiasplus vbpplus 0 1u
xreferenceplus vbpplus vbpplus vdd vdd sg13_hv_pmos w=1u l=2u ng=1
ibiasminus vbpminus 0 1u
xreferenceminus vbpminus vbpminus vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* FULL-SCALE INPUTS
vtop top 0 {vmid+full}
vbottom bottom 0 {vmid-full}

* OUTPUT RANGE
* All four multipliers at each corner of the fit square. The ends of the
* range sit at corners, but which corner of a product sign reaches further
* changes with the condition, so all four corners are held.
xlevelpp vdd vss vmid vbp top bottom top bottom top bottom top bottom top top top top vdd vss levelpp a2u
xlevelmm vdd vss vmid vbp bottom top bottom top bottom top bottom top bottom bottom bottom bottom vdd vss levelmm a2u
xlevelpm vdd vss vmid vbp top bottom top bottom top bottom top bottom bottom bottom bottom bottom vdd vss levelpm a2u
xlevelmp vdd vss vmid vbp bottom top bottom top bottom top bottom top top top top top vdd vss levelmp a2u
blow lowlevel 0 v=min(min(v(levelpp), v(levelmm)), min(v(levelpm), v(levelmp)))
bhigh highlevel 0 v=max(max(v(levelpp), v(levelmm)), max(v(levelpm), v(levelmp)))

* PREVIOUS PE
* Its four multipliers sit at the corner of the opposite product sign that
* lies further from the corners of the unit's sign, so the bus starts at the
* far end of the range.
bfarminus farminus 0 v=v(vmid) + (abs(2*v(levelpm) - v(levelpp) - v(levelmm)) >= abs(2*v(levelmp) - v(levelpp) - v(levelmm)) ? {full} : -{full})
bfarplus farplus 0 v=v(vmid) + (abs(2*v(levelpp) - v(levelpm) - v(levelmp)) >= abs(2*v(levelmm) - v(levelpm) - v(levelmp)) ? {full} : -{full})
efarminusb farminusb 0 vol='2*v(vmid) - v(farminus)'
efarplusb farplusb 0 vol='2*v(vmid) - v(farplus)'
vprevious previous 0 pwl(0 {vdd} 0.98u {vdd} 0.99u 0)
vpreviousb previousb 0 pwl(0 0 0.98u 0 0.99u {vdd})
xpreviousplus vdd vss vmid vbpprevious farminus farminusb farminus farminusb farminus farminusb farminus farminusb farminusb farminusb farminusb farminusb previous previousb outplus a2u
xpreviousminus vdd vss vmid vbpprevious farplus farplusb farplus farplusb farplus farplusb farplus farplusb farplus farplus farplus farplus previous previousb outminus a2u

* OUTPUT SWITCH
* Break before make, so col closes 10 ns after the previous PE lets go.
vcol col 0 pwl(0 0 1u 0 1.01u {vdd})
vcolb colb 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* UNITS AND BUSES
* Multiplier 1 at x = y = +full scale on one bus, at x = +full, y = -full on the other.
xplus vdd vss vmid vbpplus top bottom vmid vmid vmid vmid vmid vmid top vmid vmid vmid col colb outplus a2u
xminus vdd vss vmid vbpminus top bottom vmid vmid vmid vmid vmid vmid bottom vmid vmid vmid col colb outminus a2u
cbusplus outplus 0 1p
cbusminus outminus 0 1p

.options reltol=1e-5

.control
set num_threads=1
tran 2n 10u 0 10n
let col = v(col)
let plus = v(outplus)
let minus = v(outminus)
let low = v(lowlevel)
let high = v(highlevel)
set wr_singlescale
set wr_vecnames
wrdata settle.txt col plus minus low high
.endc

.end
