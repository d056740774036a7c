* Stand-in netlist of a dual-rail domino cell: only its port order is read
.subckt ibd_dxcase_1 A A_N B B_N CLK Y Y_N VDD VSS
.ends ibd_dxcase_1
