* Stand-in flops of two bits whose latches are clock-controlled conductances into RC nodes, so that each limit has a closed form
* Each conductance is 1 mS and turns on or off as the clock crosses 0.6 V, half of the 1.2 V of the tests, within
* a few mV. The master node charges into CM, the slave node from a copy of the master node into CS, and Q follows
* the slave node.
.subckt ibd_fcase_bit D CLK Q VSS cm=100f cs=50f
BM D m I=(v(D)-v(m))*0.5e-3*(1-tanh((v(CLK,VSS)-0.6)/0.005))
CM m VSS {cm}
EM copy VSS m VSS 1
BS copy s I=(v(copy)-v(s))*0.5e-3*(1+tanh((v(CLK,VSS)-0.6)/0.005))
CS s VSS {cs}
EQ Q VSS s VSS 1
.ends ibd_fcase_bit

* bit 0 is the slower of the two
.subckt ibd_fcase_2 D0 D1 CLK Q0 Q1 VDD VSS
XB0 D0 CLK Q0 VSS ibd_fcase_bit cm=100f cs=50f
XB1 D1 CLK Q1 VSS ibd_fcase_bit cm=50f cs=30f
RDD VDD VSS 1meg
.ends ibd_fcase_2

* bit 1 is the slower of the two
.subckt ibd_fswap_2 D0 D1 CLK Q0 Q1 VDD VSS
XB0 D0 CLK Q0 VSS ibd_fcase_bit cm=50f cs=30f
XB1 D1 CLK Q1 VSS ibd_fcase_bit cm=100f cs=50f
RDD VDD VSS 1meg
.ends ibd_fswap_2

* Q1 never moves
.subckt ibd_fstuck_2 D0 D1 CLK Q0 Q1 VDD VSS
XB0 D0 CLK Q0 VSS ibd_fcase_bit cm=100f cs=50f
RQ1 Q1 VSS 1k
RD1 D1 VSS 1meg
RDD VDD VSS 1meg
.ends ibd_fstuck_2
