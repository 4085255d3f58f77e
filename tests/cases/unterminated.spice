* no end
.subckt open a b
XC1 a b cap_cmim w=1u l=1u
