* Stand-in for ibd_dor2_1 from resistors gated by its inputs and its last cycle (values set by the test)
.subckt ibd_dor2_1 A B CLK Y VDD VSS
BPRECHARGE VDD dyn I = (v(VDD) - v(dyn)) / 1k * (1 - v(CLK) / v(VDD))
BSTACKA dyn VSS I = v(dyn) / rstacka * v(A) * v(CLK) / pwr(v(VDD), 2)
BSTACKB dyn VSS I = v(dyn) / rstackb * v(B) * v(CLK) / pwr(v(VDD), 2)
BKEEPER VDD dyn I = (v(VDD) - v(dyn)) / rkeep * (1 - v(Y) / v(VDD))
BLEAKA dyn VSS I = v(dyn) / rleaka * (v(VDD) - v(A)) * v(CLK) / pwr(v(VDD), 2)
BLEAKB dyn VSS I = v(dyn) / rleakb * (v(VDD) - v(B)) * v(CLK) / pwr(v(VDD), 2)
CDYN dyn VSS 10f
BINVERTER out VSS V = v(VDD) / (1 + exp((v(dyn) - v(VDD) / 2) / 0.02))
ROUT out Y 1k

* HISTORY
* evaluated is set once Y has been high and charged once A was high while CLK was low. Each history
* adds its own leak while CLK is high, so the test can make any of them the worst. charged takes A
* and CLK near their rails, since A falls with CLK after an evaluation.
BEVALUATED VSS evaluated I = (v(VDD) - v(evaluated)) / 1k * u(v(Y) - v(VDD) / 2)
CEVALUATED evaluated VSS 10f
REVALUATED evaluated VSS 1e12
BCHARGED VSS charged I = (v(VDD) - v(charged)) / 1k * u(v(A) - 0.9 * v(VDD)) * u(0.1 * v(VDD) - v(CLK))
CCHARGED charged VSS 10f
RCHARGED charged VSS 1e12
BLEAKHELD dyn VSS I = v(dyn) / rheld * (v(VDD) - v(evaluated)) * (v(VDD) - v(charged)) * v(CLK) / pwr(v(VDD), 3)
BLEAKEVALUATED dyn VSS I = v(dyn) / revaluated * v(evaluated) * v(CLK) / pwr(v(VDD), 2)
BLEAKCHARGED dyn VSS I = v(dyn) / rcharged * v(charged) * v(CLK) / pwr(v(VDD), 2)
.ends ibd_dor2_1
