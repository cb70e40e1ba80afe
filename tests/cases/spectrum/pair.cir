* triode pair at the drain level, out = vmid + R 2 beta x (delta - kf y)
* R beta = 2 /V, delta = 5 mV, kf = 0.15; run in its own folder, writes twotone.txt
vx x 0 sin(0 0.6 2.5k)
vy y 0 sin(0 0.6 20k)
bout out 0 v = 1.65 + 2*2*v(x)*(5m - 0.15*v(y))
rout out 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.4u 500u 0 0.4u
wrdata twotone.txt v(out)
.endc
.end
