* Column bus behind an ideal switch, run as ngspice -b good.cir in this folder to write good.txt

* Range 0.6 V to 2.1 V, bus precharged to 2.1 V, driven to 0.9 V through 300 kOhm, tau 0.3 us
vcol col 0 pwl(0 0 1u 0 1.01u 3.3)
vfinal target 0 0.9
sbus target out col 0 closer
rbus out 0 1e15
cbus out 0 1p ic=2.1

* Switch threshold at half of col, so it closes where the measurement puts t0
.model closer sw vt=1.65 vh=0 ron=300k roff=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 9u uic
let low = 0 * time + 0.6
let high = 0 * time + 2.1
wrdata good.txt col out low high
.endc
.end
