* Droop of the analog memory am2

.param vdd=3.3
.param level105=0.25 level165=0.85 level225=1.45
.param tstore=5u tfar=5.1u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* STROBES
* The store strobe falls at tstore; the far side moves to its extreme 0.1 us later.
vst st 0 pwl(0 {vdd} {tstore} {vdd} {tstore+10n} 0)
vrd rd 0 {vdd}
vrdb rdb 0 0

* SIX CASES
vin105lo in105lo 0 pwl(0 {level105} {tfar} {level105} {tfar+100n} 0)
vin105hi in105hi 0 pwl(0 {level105} {tfar} {level105} {tfar+100n} {vdd})
vin165lo in165lo 0 pwl(0 {level165} {tfar} {level165} {tfar+100n} 0)
vin165hi in165hi 0 pwl(0 {level165} {tfar} {level165} {tfar+100n} {vdd})
vin225lo in225lo 0 pwl(0 {level225} {tfar} {level225} {tfar+100n} 0)
vin225hi in225hi 0 pwl(0 {level225} {tfar} {level225} {tfar+100n} {vdd})

xm105lo vdd vss vbp st rd rdb in105lo pix_105_lo am2
xm105hi vdd vss vbp st rd rdb in105hi pix_105_hi am2
xm165lo vdd vss vbp st rd rdb in165lo pix_165_lo am2
xm165hi vdd vss vbp st rd rdb in165hi pix_165_hi am2
xm225lo vdd vss vbp st rd rdb in225lo pix_225_lo am2
xm225hi vdd vss vbp st rd rdb in225hi pix_225_hi am2

* pix load of the A2U inputs and three neighbours
cl105lo pix_105_lo 0 20f
cl105hi pix_105_hi 0 20f
cl165lo pix_165_lo 0 20f
cl165hi pix_165_hi 0 20f
cl225lo pix_225_lo 0 20f
cl225hi pix_225_hi 0 20f

* gmin stays at ngspice's default of 1e-12 S; the framehold bench, run at 1e-15 S and at the
* default, reads the held node alike to five digits.
.options reltol=1e-4

.control
set num_threads=1

* LEVELS
* Find the store level that gives each pix target while the switch conducts.
dc vin105lo 0 2 5m
meas dc store105 find v(in105lo) when v(pix_105_lo)=1.05
meas dc store165 find v(in105lo) when v(pix_105_lo)=1.65
meas dc store225 find v(in105lo) when v(pix_105_lo)=2.25
alterparam level105=$&store105
alterparam level165=$&store165
alterparam level225=$&store225
reset

* HOLD
tran 10n 110u 0 100n
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(st) v(pix_105_lo) v(pix_105_hi) v(pix_165_lo) v(pix_165_hi) v(pix_225_lo) v(pix_225_hi)
.endc

.end
