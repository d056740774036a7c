* Stand-in for ibd_dor2_1 whose Y follows A | B while CLK is high
.subckt ibd_dor2_1 A B CLK Y VDD VSS
BOR dyn VSS V = v(VDD) * (1 - v(CLK) / v(VDD) * (1 - (1 - v(A) / v(VDD)) * (1 - v(B) / v(VDD))))
BINVERTER out VSS V = v(VDD) / (1 + exp((v(dyn) - v(VDD) / 2) / 0.02))
ROUT out Y 1k
.ends ibd_dor2_1
