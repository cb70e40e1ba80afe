* Track-and-hold analog memory [AM]2 of the processing element
*
* The hold capacitor and the store switch's length were chosen together by
* benches/am2/sizing.py (doc/am2.rst, Sizing): 46 fF typical keeps 41 to 51 fF
* over the capacitor corners, and a 1 um switch leaks little more than a 2 um
* one while its pedestal spreads less over the range. The follower sits in its
* own n-well with its body on its source, so its level shift does not carry
* body effect. The read switch is a transmission gate because pix spans
* 1.05 V to 2.25 V, where neither an NMOS nor a PMOS alone conducts at 3.0 V.

.subckt am2 vdd vss vbp st rd rdb in pix

* STORE
xstore in st hold vss sg13_hv_nmos w=0.3u l=1u ng=1
xhold hold vss cap_cmim w=5.5u l=5.5u

* READ FOLLOWER
* The follower stays biased while its memory is not read. Gating its current
* let the output float and couple into the hold node through the follower's
* gate, by up to 35 mV when the memory was selected again.
xfollow vss hold out out sg13_hv_pmos w=2u l=1u ng=1
xsource out vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* READ SWITCH
xreadn out rd pix vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xreadp out rdb pix vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

.ends am2
