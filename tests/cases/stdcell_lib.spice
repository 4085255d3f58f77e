* two cells written for the stub tests
.subckt cell_nand2 Y A
+ B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends cell_nand2

.SUBCKT cell_fill VDD VSS
.ENDS cell_fill
