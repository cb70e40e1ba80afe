* Store lag of the analog memory am2

.param vdd=3.3
.param low=0.25 high=1.45
.param tpreset=5u tgap=1u tstrobe=1u
.param twrite={tpreset+tgap}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vbp 0 1u
xreference vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
vrd rd 0 {vdd}
vrdb rdb 0 0

* STROBE
* A long first store presets each hold node; the second is the shortest store the sequencer may give.
vst st 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+10n} 0 {twrite} 0 {twrite+10n} {vdd} {twrite+tstrobe} {vdd} {twrite+tstrobe+10n} 0)

* WRITTEN LEVELS
* Each lagging copy starts from the opposite end of the store range; its reference starts where it ends.
vuplag inuplag 0 pwl(0 {low} {tpreset+0.5u} {low} {tpreset+0.6u} {high})
vupref inupref 0 {high}
vdownlag indownlag 0 pwl(0 {high} {tpreset+0.5u} {high} {tpreset+0.6u} {low})
vdownref indownref 0 {low}

xuplag vdd vss vbp st rd rdb inuplag pix_up_lag am2
xupref vdd vss vbp st rd rdb inupref pix_up_ref am2
xdownlag vdd vss vbp st rd rdb indownlag pix_down_lag am2
xdownref vdd vss vbp st rd rdb indownref pix_down_ref am2

* pix load of the A2U inputs and three neighbours
cuplag pix_up_lag 0 20f
cupref pix_up_ref 0 20f
cdownlag pix_down_lag 0 20f
cdownref pix_down_ref 0 20f

* gmin stays at ngspice's default of 1e-12 S; the framehold bench, run at 1e-15 S and at the
* default, reads the held node alike to five digits.
.options reltol=1e-4

.control
set num_threads=1
tran 10n 10u 0 20n
set wr_singlescale
set wr_vecnames
wrdata store.txt v(st) v(pix_up_lag) v(pix_up_ref) v(pix_down_lag) v(pix_down_ref)
.endc

.end
