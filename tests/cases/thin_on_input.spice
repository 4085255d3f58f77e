* a thin-oxide switch on the input node, one level down
.subckt switch a b g vss
XM1 a g b vss sg13_lv_nmos w=1u l=1u
XM2 a g b vss sg13_hv_nmos w=1u l=1u
.ends
.subckt top inp vcm g vss
Xs1 ninp vcm g vss switch
XM3 vss ninp vss vss sg13_lv_pmos w=1u l=1u
XM4 other g vss vss sg13_lv_nmos w=1u l=1u
XC1 ninp inp cap_cmim w=10u l=10u
.ends
