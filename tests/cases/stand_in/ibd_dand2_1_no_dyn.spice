* Stand-in for ibd_dand2_1 whose dynamic node is not called dyn
.subckt ibd_dand2_1 A B CLK Y VDD VSS
BPRECHARGE VDD node I = (v(VDD) - v(node)) / 1k * (1 - v(CLK) / v(VDD))
BSTACK node VSS I = v(node) / 10k * v(A) * v(B) * v(CLK) / pwr(v(VDD), 3)
BKEEPER VDD node I = (v(VDD) - v(node)) / 25k * (1 - v(Y) / v(VDD))
CNODE node VSS 10f
BINVERTER out VSS V = v(VDD) / (1 + exp((v(node) - v(VDD) / 2) / 0.02))
ROUT out Y 1k
.ends ibd_dand2_1
