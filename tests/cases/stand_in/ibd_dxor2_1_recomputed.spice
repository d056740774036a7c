* Stand-in for ibd_dxor2_1 whose rails follow (A & B_N) | (A_N & B) and (A & B) | (A_N & B_N) while CLK is high
.subckt ibd_dxor2_1 A A_N B B_N CLK Y Y_N VDD VSS
BY Y VSS V = v(CLK) / v(VDD) * (v(A) * v(B_N) + v(A_N) * v(B)) / v(VDD)
BN Y_N VSS V = v(CLK) / v(VDD) * (v(A) * v(B) + v(A_N) * v(B_N)) / v(VDD)
.ends ibd_dxor2_1
