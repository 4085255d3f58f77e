* a 10 pF input capacitor drawn as one device
.subckt oversized a b
XC1 a b cap_cmim w=81.65u l=81.65u
XC2 a b cap_cmim w=75u l=75u
.ends
.subckt oversized_core a b
Ccore1 a b cmim_core w=80 l=80
Ccore2 a b cmim_core w=57.735 l=57.735
.ends
.subckt oversized_input a b
XCin1 a b jerlo_mim w=81.65u l=81.65u
XCin2 a b jerlo_mim w=57.735u l=57.735u
.ends
.subckt jerlo_mim plus minus w=7u l=7u mm_ok=0
C1 plus minus cmim_core w={w*1e6} l={l*1e6}
.ends
