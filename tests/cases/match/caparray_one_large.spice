* caparray_4 with one unit of half a 10 % larger in area

.subckt caparray_4 a b c vss
xa1 a c cap_cmim w=5u l=5.5u
xb2 b c cap_cmim w=5u l=5u
xb3 b c cap_cmim w=5u l=5u
xa4 a c cap_cmim w=5u l=5u
.ends caparray_4
