* Review case 2: pixel level at skewed corners

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param vrst=2.55
.param vbright={vrst-1.0}
* 0.5 uA in the dark sink at tt, 27 C, 3.3 V, held at every corner
.param vbias=0.70835

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbias vbias 0 {vbias}
vdark pd_dark 0 {vrst}
vbright pd_bright 0 {vbright}

* FRONT END STAND-IN
* Not a design: an NMOS follower and sink sized for this probe.
xfollower_dark vdd pd_dark hold_dark 0 sg13_hv_nmos w=1u l=1u ng=1
xsink_dark hold_dark vbias sink_dark 0 sg13_hv_nmos w=1u l=2u ng=1
vsense_dark sink_dark 0 0
xfollower_bright vdd pd_bright hold_bright 0 sg13_hv_nmos w=1u l=1u ng=1
xsink_bright hold_bright vbias sink_bright 0 sg13_hv_nmos w=1u l=2u ng=1
vsense_bright sink_bright 0 0

* READ FOLLOWER
xread_dark 0 hold_dark pix_dark pix_dark sg13_hv_pmos w=2u l=1u ng=1
iread_dark vdd pix_dark 1u
xread_bright 0 hold_bright pix_bright pix_bright sg13_hv_pmos w=2u l=1u ng=1
iread_bright vdd pix_bright 1u

.control
set num_threads=1
op
let span = v(pix_dark) - v(pix_bright)
let headroom = v(vdd) - v(pix_dark)
let isink_dark = i(vsense_dark)
let isink_bright = i(vsense_bright)
echo "result hold_dark=$&v(hold_dark) hold_bright=$&v(hold_bright) pix_dark=$&v(pix_dark) pix_bright=$&v(pix_bright) span=$&span headroom=$&headroom isink_dark=$&isink_dark isink_bright=$&isink_bright"
.endc

.end
