* Two column buses behind ideal switches, run as ngspice -b good.cir in this folder to write good.txt

* Range 0.6 V to 2.1 V
* Plus bus precharged to 2.1 V, driven to 0.9 V through 300 kOhm, tau 0.3 us
* Minus bus precharged to 0.6 V, driven to 1.8 V through 400 kOhm, tau 0.4 us
vcol col 0 pwl(0 0 1u 0 1.01u 3.3)
vplus targetplus 0 0.9
vminus targetminus 0 1.8
splus targetplus plus col 0 closerplus
sminus targetminus minus col 0 closerminus
rplus plus 0 1e15
rminus minus 0 1e15
cplus plus 0 1p ic=2.1
cminus minus 0 1p ic=0.6

* Switch threshold at half of col, so it closes where the measurement puts t0
.model closerplus sw vt=1.65 vh=0 ron=300k roff=1e15
.model closerminus sw vt=1.65 vh=0 ron=400k roff=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 9u uic
let low = 0 * time + 0.6
let high = 0 * time + 2.1
wrdata good.txt col plus minus low high
.endc
.end
