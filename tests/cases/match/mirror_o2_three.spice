* mirror_112 with one o2 finger turned into a dummy, so o2 has three

.subckt mirror_112 d o1 o2 s vdd
xc1 o2 d s vdd sg13_hv_pmos w=2u l=1u ng=1
xa2 d d s vdd sg13_hv_pmos w=2u l=1u ng=1
xb3 o1 d s vdd sg13_hv_pmos w=2u l=1u ng=1
xc4 o2 d s vdd sg13_hv_pmos w=2u l=1u ng=1
xc5 o2 d s vdd sg13_hv_pmos w=2u l=1u ng=1
xb6 o1 d s vdd sg13_hv_pmos w=2u l=1u ng=1
xa7 d d s vdd sg13_hv_pmos w=2u l=1u ng=1
xc8 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=1u ng=1
.ends mirror_112
