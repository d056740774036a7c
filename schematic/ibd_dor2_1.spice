* ibd_dor2_1: footed domino OR2, evaluates while CLK is high
.subckt ibd_dor2_1 A B CLK Y VDD VSS
* EVALUATION: two branches of one input each over the shared foot
XMN0 n1 CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMN1 dyn A n1 VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMN2 dyn B n1 VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
* PRECHARGE AND KEEPER
* The NMOS half of the keeper holds dyn low through the foot once Y is high, so an input that falls
* during evaluation cannot leave dyn part-way down.
XMP0 dyn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP1 dyn Y VDD VDD sg13_lv_pmos w=0.3u l=0.18u ng=1
XMN3 dyn Y n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* HIGH-SKEW OUTPUT INVERTER
XMN4 Y dyn VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
XMP2 Y dyn VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1
.ends ibd_dor2_1
