* Review case 4: linearity of the shared summing-node load

.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
.param ibias=2u

* SUPPLY
vdd vdd 0 {vdd}

* LOAD
* The 0.3/14 um triode device is drawn as two 0.3/7 um devices in series.
xdiode out out mid 0 sg13_hv_nmos w=0.3u l=0.9u ng=1
xtriode1 mid vdd degenerate 0 sg13_hv_nmos w=0.3u l=7u ng=1
xtriode2 degenerate vdd 0 0 sg13_hv_nmos w=0.3u l=7u ng=1

* CURRENTS INTO THE OUTPUT
ibias 0 out {ibias}
isignal 0 out 0

.control
set num_threads=1

foreach bias 2e-6 4e-6 6e-6
  alterparam ibias=$bias
  reset
  foreach range 0.44e-6 1.76e-6
    * 881 points, i = 0 at index 440
    let step = $range / 440
    dc isignal -$range $range $&step
    let i = "i-sweep"
    let v = v(out)
    let vzero = v[440]
    let vlow = v[0]
    let vhigh = v[880]
    let conductance = 2 * step / (v[441] - v[439])
    * least-squares line
    let imean = mean(i)
    let vmean = mean(v)
    let slope = mean((i - imean) * (v - vmean)) / mean((i - imean) ^ 2)
    let fit = vmean + slope * (i - imean)
    let span = vecmax(v) - vecmin(v)
    let residual = 100 * vecmax(abs(v - fit)) / span
    let dvlow = vlow - vzero
    let dvhigh = vhigh - vzero
    echo "result ibias=$bias range=$range v0=$&vzero vlow=$&vlow dvlow=$&dvlow dvhigh=$&dvhigh g=$&conductance residual=$&residual"
  end
end
.endc

.end
