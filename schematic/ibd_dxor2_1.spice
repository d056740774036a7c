* ibd_dxor2_1: dual-rail domino XOR2, evaluates while CLK is high
.subckt ibd_dxor2_1 A A_N B B_N CLK Y Y_N VDD VSS
* EVALUATION TREE
* B and B_N share the foot, A and A_N sit above each, so every path is three high.
* Y = (A & B_N) | (A_N & B) discharges dy, Y_N = (A & B) | (A_N & B_N) discharges dy_n.
XMN0 n2 CLK VSS VSS sg13_lv_nmos w=0.98u l=0.13u ng=1
XMN1 nb B n2 VSS sg13_lv_nmos w=0.98u l=0.13u ng=1
XMN2 nb_n B_N n2 VSS sg13_lv_nmos w=0.98u l=0.13u ng=1
XMN3 dy A_N nb VSS sg13_lv_nmos w=0.98u l=0.13u ng=1
XMN4 dy_n A nb VSS sg13_lv_nmos w=0.98u l=0.13u ng=1
XMN5 dy A nb_n VSS sg13_lv_nmos w=0.98u l=0.13u ng=1
XMN6 dy_n A_N nb_n VSS sg13_lv_nmos w=0.98u l=0.13u ng=1
* PRECHARGE AND KEEPERS
* Each NMOS keeper holds its node low through the foot once its output is high, as in ibd_dand2_1.
XMP0 dy CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP1 dy Y VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1
XMN7 dy Y n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 dy_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP3 dy_n Y_N VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1
XMN8 dy_n Y_N n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* HIGH-SKEW OUTPUT INVERTERS
XMN9 Y dy VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMP4 Y dy VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMN10 Y_N dy_n VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMP5 Y_N dy_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends ibd_dxor2_1
