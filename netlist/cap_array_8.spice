* eight cap_cmim units about one centroid, as prims.cap_array draws them
.subckt cap_array_8 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=1.14u l=1.15u
XC2 PLUS MINUS cap_cmim w=1.14u l=1.15u
XC3 PLUS MINUS cap_cmim w=1.14u l=1.15u
XC4 PLUS MINUS cap_cmim w=1.14u l=1.15u
XC5 PLUS MINUS cap_cmim w=1.14u l=1.15u
XC6 PLUS MINUS cap_cmim w=1.14u l=1.15u
XC7 PLUS MINUS cap_cmim w=1.14u l=1.15u
XC8 PLUS MINUS cap_cmim w=1.14u l=1.15u
.ends cap_array_8
