* cells for the netlist tests
.subckt cell_nand Y A B VDD VSS
XN0 Y A m VSS nmos w=1u l=1u
.ends
.subckt cell_ff Q QN CLK D VDD VSS
.ends
.subckt cell_inv Y A
+ VDD VSS
.ends
