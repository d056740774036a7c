* Stand-in for ibd_dand2_1 whose Y follows A & B while CLK is high
.subckt ibd_dand2_1 A B CLK Y VDD VSS
BAND dyn VSS V = v(VDD) * (1 - v(A) * v(B) * v(CLK) / pwr(v(VDD), 3))
BINVERTER out VSS V = v(VDD) / (1 + exp((v(dyn) - v(VDD) / 2) / 0.02))
ROUT out Y 1k
.ends ibd_dand2_1
