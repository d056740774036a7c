* Stand-in netlist of a domino cell: only its port order is read
.subckt ibd_dcase_1 A B CLK Y VDD VSS
.ends ibd_dcase_1
