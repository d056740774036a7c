* ibd_tap_1: well tie, ntap1 under VDD and ptap1 under VSS
.subckt ibd_tap_1 VDD VSS
.ends ibd_tap_1
