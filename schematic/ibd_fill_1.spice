* ibd_fill_1: one-site filler, rails and wells only
.subckt ibd_fill_1 VDD VSS
.ends ibd_fill_1
