* cell headers for the netlist tests, in the kit's pin order
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.SUBCKT sg13g2_nor2_1 Y A B VDD VSS
.ends
