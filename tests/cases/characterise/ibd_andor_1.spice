* Stand-in netlist of a three-input cell: only its port order is read
.subckt ibd_andor_1 A B C Y VDD VSS
.ends ibd_andor_1
