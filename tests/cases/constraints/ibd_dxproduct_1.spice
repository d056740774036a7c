* Stand-in dual-rail domino cell whose rails are the larger of their two rail products times CLK, so that each search has a limit in closed form in the side state where one pin alone decides the rail
.subckt ibd_dxproduct_1 A A_N B B_N CLK Y Y_N VDD VSS
BY Y VSS V = max(v(A, VSS) * v(B_N, VSS), v(A_N, VSS) * v(B, VSS)) * v(CLK, VSS) / (v(VDD, VSS) * v(VDD, VSS))
BYN Y_N VSS V = max(v(A, VSS) * v(B, VSS), v(A_N, VSS) * v(B_N, VSS)) * v(CLK, VSS) / (v(VDD, VSS) * v(VDD, VSS))
.ends ibd_dxproduct_1
