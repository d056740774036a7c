* Stand-in latches whose pass gate is a P-controlled conductance into an RC node, so that each setup has a closed form
* The conductance is 1 mS while P stands above 0.6 V, half of the 1.2 V of the tests, and turns off within a few mV
* below it. Q follows the node.
.subckt ibd_lcase_core D P Q VSS c=100f
BM D m I=(v(D)-v(m))*0.5e-3*(1+tanh((v(P,VSS)-0.6)/0.005))
CM m VSS {c}
EQ Q VSS m VSS 1
.ends ibd_lcase_core

.subckt ibd_lcase_1 D P Q VDD VSS
XL D P Q VSS ibd_lcase_core c=100f
RDD VDD VSS 1meg
.ends ibd_lcase_1

* the same latch with a slower node
.subckt ibd_lslow_1 D P Q VDD VSS
XL D P Q VSS ibd_lcase_core c=150f
RDD VDD VSS 1meg
.ends ibd_lslow_1

* Q never moves
.subckt ibd_lstuck_1 D P Q VDD VSS
RQ Q VSS 1k
RD D VSS 1meg
RP P VSS 1meg
RDD VDD VSS 1meg
.ends ibd_lstuck_1
