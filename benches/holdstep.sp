* Hold step of the analog memory am2

.param vdd=3.3
.param level105=0.25 level165=0.85 level225=1.45
.param tstore=5u tfall=10n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* STROBES
* The sequencer's store strobe falls in 10 ns; the memories are read throughout.
vst st 0 pwl(0 {vdd} {tstore} {vdd} {tstore+tfall} 0)
vrd rd 0 {vdd}
vrdb rdb 0 0

* THREE LEVELS
* Stiff far sides that stay at their store levels, so that no leakage adds to the step.
vin105 in105 0 {level105}
vin165 in165 0 {level165}
vin225 in225 0 {level225}

xm105 vdd vss vbp st rd rdb in105 pix_105 am2
xm165 vdd vss vbp st rd rdb in165 pix_165 am2
xm225 vdd vss vbp st rd rdb in225 pix_225 am2

* pix load of the A2U inputs and three neighbours
cl105 pix_105 0 20f
cl165 pix_165 0 20f
cl225 pix_225 0 20f

* gmin stays at ngspice's default of 1e-12 S; the framehold bench, run at 1e-15 S and at the
* default, reads the held node alike to five digits.
.options reltol=1e-4

.control
set num_threads=1

* LEVELS
* Find the store level that gives each pix target while the switch conducts.
dc vin105 0 2 5m
meas dc store105 find v(in105) when v(pix_105)=1.05
meas dc store165 find v(in105) when v(pix_105)=1.65
meas dc store225 find v(in105) when v(pix_105)=2.25
alterparam level105=$&store105
alterparam level165=$&store165
alterparam level225=$&store225
reset

* STEP
tran 1n 8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata holdstep.txt v(st) v(pix_105) v(pix_165) v(pix_225)
.endc

.end
