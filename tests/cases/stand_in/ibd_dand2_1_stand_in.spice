* Stand-in for ibd_dand2_1 from resistors gated by its inputs (rstack, rkeep, rab, rba set by the test)
.subckt ibd_dand2_1 A B CLK Y VDD VSS
BPRECHARGE VDD dyn I = (v(VDD) - v(dyn)) / 1k * (1 - v(CLK) / v(VDD))
BSTACK dyn VSS I = v(dyn) / rstack * v(A) * v(B) * v(CLK) / pwr(v(VDD), 3)
BKEEPER VDD dyn I = (v(VDD) - v(dyn)) / rkeep * (1 - v(Y) / v(VDD))
BLEAKAB dyn VSS I = v(dyn) / rab * v(A) * (v(VDD) - v(B)) * v(CLK) / pwr(v(VDD), 3)
BLEAKBA dyn VSS I = v(dyn) / rba * (v(VDD) - v(A)) * v(B) * v(CLK) / pwr(v(VDD), 3)
CDYN dyn VSS 10f
BINVERTER out VSS V = v(VDD) / (1 + exp((v(dyn) - v(VDD) / 2) / 0.02))
ROUT out Y 1k
.ends ibd_dand2_1
