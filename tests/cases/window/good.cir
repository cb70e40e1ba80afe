* Behavioural A2U grid, run as ngspice -b good.cir in this folder to write good.txt
vx x 0 0
vy y 0 0
rx x 0 1k
ry y 0 1k

* One multiplier with a cubic term in x
bone out1 0 v = 1.65 - 0.5 * v(x) * v(y) * (1 - 0.2 * v(x) * v(x))
rone out1 0 1k

* Four multipliers on a compressive load
bfour out4 0 v = 1.65 - 2 * v(x) * v(y) * (1 - 0.3 * v(x) * v(x) * v(y) * v(y))
rfour out4 0 1k

* Tight tolerances: at the default reltol the sweep leaves up to 0.5 mV of Newton error on the outputs.
.options reltol=1e-9 vntol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vx -0.8 0.8 0.05 vy -0.8 0.8 0.05
wrdata good.txt x y out1 out4
.endc
.end
