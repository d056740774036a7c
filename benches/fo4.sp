* FO4 delay of ibd_inv_4: five-stage chain, every stage driving four copies of itself

VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 PULSE(0 {vdd} 200p 60p 60p 1.2n 2.4n)

* CHAIN
X1 in n1 vdd vss ibd_inv_4
X2 n1 n2 vdd vss ibd_inv_4
X3 n2 n3 vdd vss ibd_inv_4
X4 n3 n4 vdd vss ibd_inv_4
X5 n4 n5 vdd vss ibd_inv_4

* SIDE LOADS
X1a n1 s1a vdd vss ibd_inv_4
X1b n1 s1b vdd vss ibd_inv_4
X1c n1 s1c vdd vss ibd_inv_4
X2a n2 s2a vdd vss ibd_inv_4
X2b n2 s2b vdd vss ibd_inv_4
X2c n2 s2c vdd vss ibd_inv_4
X3a n3 s3a vdd vss ibd_inv_4
X3b n3 s3b vdd vss ibd_inv_4
X3c n3 s3c vdd vss ibd_inv_4
X4a n4 s4a vdd vss ibd_inv_4
X4b n4 s4b vdd vss ibd_inv_4
X4c n4 s4c vdd vss ibd_inv_4
X5a n5 s5a vdd vss ibd_inv_4
X5b n5 s5b vdd vss ibd_inv_4
X5c n5 s5c vdd vss ibd_inv_4
X5d n5 s5d vdd vss ibd_inv_4

.tran 1p 2.8n

* MEASURES
.meas tran fall_s TRIG v(n2) VAL={vdd/2} RISE=1 TARG v(n3) VAL={vdd/2} FALL=1
.meas tran rise_s TRIG v(n2) VAL={vdd/2} FALL=1 TARG v(n3) VAL={vdd/2} RISE=1
.meas tran fo4_ps PARAM='(fall_s + rise_s) / 2 * 1e12'

.end
