* caparray_4 as drawn, four 5 um units

.subckt caparray_4 a b c vss
xa1 a c cap_cmim w=5u l=5u
xb2 b c cap_cmim w=5u l=5u
xb3 b c cap_cmim w=5u l=5u
xa4 a c cap_cmim w=5u l=5u
.ends caparray_4
