* Study gate 1, quarter-square core alone with ideal nodes

.param vmid=1.65 shift=0.95

* INPUTS
vx x 0 0
vy y 0 0
ek k 0 vol='vmid+v(x)'
ekb kb 0 vol='vmid-v(x)'

* IDEAL FOLLOWERS
* The pixel follower is shifted down as far as its source can go and stay
* 0.1 V above vss at the lowest pixel; the reference follower copies vmid.
epixel pixel 0 vol='vmid+v(y)-shift'
ereference reference 0 vol='vmid-shift'

* SQUARING DEVICES
* pixel branch gives (x - y)^2 - (-x - y)^2, reference branch (x)^2 - (-x)^2
vplus plus 0 2.5
vminus minus 0 2.5
x1 plus k pixel 0 sg13_hv_nmos w=0.3u l=2u ng=1
x2 minus kb pixel 0 sg13_hv_nmos w=0.3u l=2u ng=1
x3 minus k reference 0 sg13_hv_nmos w=0.3u l=2u ng=1
x4 plus kb reference 0 sg13_hv_nmos w=0.3u l=2u ng=1

.options reltol=1e-5

.control
set num_threads=1
dc vx -0.8 0.8 0.05 vy -0.8 0.8 0.05
let out1 = i(vplus)-i(vminus)
set wr_singlescale
set wr_vecnames
wrdata window.txt x y out1
.endc

.end
