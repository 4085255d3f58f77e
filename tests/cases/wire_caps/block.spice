* SPICE netlist written for the wire load tests

.SUBCKT block clk VDD VSS
X0 count_0_ clk _000_ VDD VSS sg13g2_dfrbpq_1
X1 _000_ count_0_ VDD VSS sg13g2_inv_1
.ENDS block
