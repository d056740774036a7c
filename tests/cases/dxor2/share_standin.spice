* Stand-in for ibd_dxor2_1 whose held nodes dip by set shares of VDD while CLK and an A rail are high

* standin_share_y_a and standin_share_y_an are the dips of dy while A or A_N is high, and
* standin_share_yn_a and standin_share_yn_an those of dy_n. The dips follow the rails at once.
.subckt ibd_dxor2_1 A A_N B B_N CLK Y Y_N VDD VSS
BDY dy VSS V = v(VDD) * (1 - v(CLK) / v(VDD)
+ * (standin_share_y_a * v(A) + standin_share_y_an * v(A_N)) / v(VDD))
BDN dy_n VSS V = v(VDD) * (1 - v(CLK) / v(VDD)
+ * (standin_share_yn_a * v(A) + standin_share_yn_an * v(A_N)) / v(VDD))
RY Y VSS 1meg
RN Y_N VSS 1meg
.ends ibd_dxor2_1
