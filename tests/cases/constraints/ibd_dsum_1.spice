* Stand-in domino OR cell whose output is the larger of A and B times CLK, so that each search has a limit in closed form while the other input is low
.subckt ibd_dsum_1 A B CLK Y VDD VSS
BY Y VSS V = max(v(A, VSS), v(B, VSS)) * v(CLK, VSS) / v(VDD, VSS)
.ends ibd_dsum_1
