* Front end of the processing element
*
* The reset PMOS ties the photodiode node pd to vrst while init is low, so
* that pixel levels follow the reference and not VDD. An NMOS follower with
* an NMOS load on vbias buffers pd onto fe, which feeds both memories. Every
* femtofarad on pd beside the photodiode's own 20 fF costs about 5 % of the
* swing (design review DR11), so both devices that touch pd are minimum.
* The follower's body stays on vss, which leaves it a gain of 0.83 to 0.85
* over the swing. The load runs about 0.3 V above threshold (vbias 0.9 V),
* so it stays saturated at the bright level near 0.4 V.

.subckt frontend vdd vss vrst vbias init pd fe

* RESET
xreset pd init vrst vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* FOLLOWER
xfollow vdd pd fe vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xload fe vbias vss vss sg13_hv_nmos w=0.3u l=2u ng=1

.ends frontend
