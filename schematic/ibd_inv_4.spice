* ibd_inv_4: inverter at four times the unit drive (unit: Wn 0.65 um, Wp 0.97 um)
.subckt ibd_inv_4 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XMN1 Y A VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.94u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.94u l=0.13u ng=1
.ends ibd_inv_4
