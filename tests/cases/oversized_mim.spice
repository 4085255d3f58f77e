* a 10 pF input capacitor drawn as one device
.subckt oversized a b
XC1 a b cap_cmim w=81.65u l=81.65u
XC2 a b cap_cmim w=75u l=75u
.ends
.subckt oversized_core a b
Ccore1 a b cmim_core w=80 l=80
Ccore2 a b cmim_core w=57.735 l=57.735
.ends
