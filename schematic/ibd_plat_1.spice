* ibd_plat_1: pulsed latch, Q follows D while P is high and holds while P is low
.subckt ibd_plat_1 D P Q VDD VSS
* LOCAL INVERTER OF P
XMN0 pn P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP0 pn P VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
* INPUT STAGE, open while P is high
XMP1 t1p D VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMP2 x pn t1p VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMN1 t1n D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 x P t1n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* FEEDBACK, closed while P is low
XMP3 x P t2p VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMP4 t2p Q VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMN3 x pn t2n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN4 t2n Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* OUTPUT INVERTER
XMN5 Q x VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP5 Q x VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends ibd_plat_1
