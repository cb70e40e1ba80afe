* pair_abba with the B fingers 1 % wider

.subckt pair_abba da db ga gb s vss
xa1 da ga s vss sg13_hv_nmos w=2u l=0.45u ng=1
xb2 db gb s vss sg13_hv_nmos w=2.02u l=0.45u ng=1
xb3 db gb s vss sg13_hv_nmos w=2.02u l=0.45u ng=1
xa4 da ga s vss sg13_hv_nmos w=2u l=0.45u ng=1
xdummy1 vss vss vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xdummy2 vss vss vss vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends pair_abba
