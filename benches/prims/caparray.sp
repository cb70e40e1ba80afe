* Capacitance of each half of the four-unit array to its common plate

.param vdd=3.3

* COMMON PLATE DRIVEN, REST GROUNDED
* The plate sits at mid-supply, where a hold capacitor works; cmim is linear, so the bias only sets the stress.
vc c 0 dc {vdd/2} ac 1
va a 0 0
vb b 0 0
vsubstrate vss 0 0

xdut a b c vss caparray_4

.control
set num_threads=1

* ac lin with two points gives one row in ngspice 45, so three points from 1 MHz.
ac lin 3 1meg 3meg
let ia = imag(i(va))
let ib = imag(i(vb))
set wr_singlescale
set wr_vecnames
wrdata caparray.txt ia ib
.endc

.end
