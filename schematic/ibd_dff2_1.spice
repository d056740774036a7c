* ibd_dff2_1: two master-slave D flip-flops on one local clock inverter, Q0 and Q1 take D0 and D1 on the rising CLK
.subckt ibd_dff2_1 D0 D1 CLK Q0 Q1 VDD VSS
* LOCAL CLOCK INVERTER, two fingers
XMN0 clkn CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN1 clkn CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP0 clkn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP1 clkn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* BIT 0: master input stage, open while CLK is low
XMP2 t1p0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP3 mn0 CLK t1p0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 t1n0 D0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN3 mn0 clkn t1n0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* BIT 0: master loop, closed while CLK is high
XMP4 m0 mn0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN4 m0 mn0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP5 mn0 clkn t2p0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP6 t2p0 m0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN5 mn0 CLK t2n0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN6 t2n0 m0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* BIT 0: transmission gate into the slave, open while CLK is high
XMN7 s0 CLK m0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP7 s0 clkn m0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* BIT 0: slave loop, closed while CLK is low
XMP8 sn0 s0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN8 sn0 s0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP9 s0 CLK t4p0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP10 t4p0 sn0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN9 s0 clkn t4n0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN10 t4n0 sn0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* BIT 0: output inverter
XMP11 Q0 sn0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1
XMN11 Q0 sn0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* BIT 1: master input stage, open while CLK is low
XMP12 t1p1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP13 mn1 CLK t1p1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN12 t1n1 D1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN13 mn1 clkn t1n1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* BIT 1: master loop, closed while CLK is high
XMP14 m1 mn1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN14 m1 mn1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP15 mn1 clkn t2p1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP16 t2p1 m1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN15 mn1 CLK t2n1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN16 t2n1 m1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* BIT 1: transmission gate into the slave, open while CLK is high
XMN17 s1 CLK m1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP17 s1 clkn m1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* BIT 1: slave loop, closed while CLK is low
XMP18 sn1 s1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN18 sn1 s1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP19 s1 CLK t4p1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP20 t4p1 sn1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN19 s1 clkn t4n1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMN20 t4n1 sn1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* BIT 1: output inverter
XMP21 Q1 sn1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1
XMN21 Q1 sn1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ibd_dff2_1
