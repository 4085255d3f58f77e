* ideal parts inside a cell
.subckt ideal a b vss
Vjoin a b 0
Ebuffer b vss a vss 1
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
Cbare a vss cmim_core w=8.12 l=8.12
.ends
.subckt parent a b vss
Xchild a b vss ideal m=2
Xshort a b ideal
Xodd a b vss nokit_nmos
.ends
