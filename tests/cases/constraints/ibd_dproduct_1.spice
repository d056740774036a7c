* Stand-in domino cell whose output is the product of A and CLK, so that each search has a limit in closed form
.subckt ibd_dproduct_1 A B CLK Y VDD VSS
BY Y VSS V = v(A, VSS) * v(CLK, VSS) / v(VDD, VSS)
RB B VSS 1meg
.ends ibd_dproduct_1
