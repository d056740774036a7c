* Stand-in for ibd_dxor2_1 from resistors gated by its inputs and its last cycle (values set by the test)
.subckt ibd_dxor2_1 A A_N B B_N CLK Y Y_N VDD VSS
BPRECHARGE VDD dy I = (v(VDD) - v(dy)) / 1k * (1 - v(CLK) / v(VDD))
BPRECHARGEN VDD dy_n I = (v(VDD) - v(dy_n)) / 1k * (1 - v(CLK) / v(VDD))

* PATHS
BSTACK1 dy VSS I = v(dy) / rstack_y_a_bn * v(A) * v(B_N) * v(CLK) / pwr(v(VDD), 3)
BSTACK2 dy VSS I = v(dy) / rstack_y_an_b * v(A_N) * v(B) * v(CLK) / pwr(v(VDD), 3)
BSTACK3 dy_n VSS I = v(dy_n) / rstack_yn_a_b * v(A) * v(B) * v(CLK) / pwr(v(VDD), 3)
BSTACK4 dy_n VSS I = v(dy_n) / rstack_yn_an_bn * v(A_N) * v(B_N) * v(CLK) / pwr(v(VDD), 3)

* KEEPERS
* The PMOS half holds a node up while its output is low, the NMOS half down through the foot while it
* is high.
BKEEPER VDD dy I = (v(VDD) - v(dy)) / rkeep * (1 - v(Y) / v(VDD))
BKEEPERN VDD dy_n I = (v(VDD) - v(dy_n)) / rkeep * (1 - v(Y_N) / v(VDD))
BFOOT dy VSS I = v(dy) / rfoot * v(Y) * v(CLK) / pwr(v(VDD), 2)
BFOOTN dy_n VSS I = v(dy_n) / rfoot * v(Y_N) * v(CLK) / pwr(v(VDD), 2)
CDY dy VSS 10f
CDN dy_n VSS 10f

* OUTPUT INVERTERS
* rload_y and rload_y_n divide a high output against the 1k of its inverter.
BINVERTER out VSS V = v(VDD) / (1 + exp((v(dy) - v(VDD) / 2) / 0.02))
ROUT out Y 1k
RLOAD Y VSS {rload_y}
BINVERTERN out_n VSS V = v(VDD) / (1 + exp((v(dy_n) - v(VDD) / 2) / 0.02))
ROUTN out_n Y_N 1k
RLOADN Y_N VSS {rload_y_n}

* HISTORY
* The rails that were high in the first evaluation are kept in a1, a_n1, b1 and b_n1, which freeze once
* CLK has fallen after it. While CLK is high, both nodes leak by how the present rails compare with
* those: held when the A and the B rail are the same, own when only the A rail is, other when neither
* is, and charged when no rail was high in the first evaluation. rleak_y and rleak_y_n leak in every
* history, so the test can make either node the worse.
BSEEN VSS seen I = (v(VDD) - v(seen)) / 1k * u(v(CLK) - v(VDD) / 2)
CSEEN seen VSS 10f
RSEEN seen VSS 1e12
BFROZEN VSS frozen I = (v(VDD) - v(frozen)) / 1k * u(v(seen) - v(VDD) / 2) * u(v(VDD) / 2 - v(CLK))
CFROZEN frozen VSS 10f
RFROZEN frozen VSS 1e12
BA1 VSS a1 I = (v(VDD) - v(a1)) / 1k * u(v(A) - v(VDD) / 2) * u(v(CLK) - v(VDD) / 2) * u(v(VDD) / 2 - v(frozen))
CA1 a1 VSS 10f
RA1 a1 VSS 1e12
BAN1 VSS a_n1 I = (v(VDD) - v(a_n1)) / 1k * u(v(A_N) - v(VDD) / 2) * u(v(CLK) - v(VDD) / 2) * u(v(VDD) / 2 - v(frozen))
CAN1 a_n1 VSS 10f
RAN1 a_n1 VSS 1e12
BB1 VSS b1 I = (v(VDD) - v(b1)) / 1k * u(v(B) - v(VDD) / 2) * u(v(CLK) - v(VDD) / 2) * u(v(VDD) / 2 - v(frozen))
CB1 b1 VSS 10f
RB1 b1 VSS 1e12
BBN1 VSS b_n1 I = (v(VDD) - v(b_n1)) / 1k * u(v(B_N) - v(VDD) / 2) * u(v(CLK) - v(VDD) / 2) * u(v(VDD) / 2 - v(frozen))
CBN1 b_n1 VSS 10f
RBN1 b_n1 VSS 1e12
BNOW now VSS V = (v(A) + v(A_N)) / v(VDD)
BSAMEA same_a VSS V = (v(a1) * v(A) + v(a_n1) * v(A_N)) / pwr(v(VDD), 2)
BSAMEB same_b VSS V = (v(b1) * v(B) + v(b_n1) * v(B_N)) / pwr(v(VDD), 2)
BNONE none VSS V = 1 - (v(a1) + v(a_n1)) / v(VDD)
BHELD held VSS V = v(same_a) * v(same_b)
BOWN own VSS V = v(same_a) * (1 - v(same_b)) * (1 - v(none))
BOTHER other VSS V = v(now) * (1 - v(same_a)) * (1 - v(same_b)) * (1 - v(none))
BLEAK dy VSS I = v(dy) * (1 / rleak_y + v(held) / rheld + v(own) / rown + v(other) / rother + v(none) / rcharged)
+ * v(CLK) / v(VDD)
BLEAKN dy_n VSS I = v(dy_n) * (1 / rleak_y_n + v(held) / rheld + v(own) / rown + v(other) / rother
+ + v(none) / rcharged) * v(CLK) / v(VDD)
.ends ibd_dxor2_1
