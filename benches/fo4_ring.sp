* FO4 delay of ibd_inv_4 from a seven-stage ring, every stage driving four copies of itself

VDD vdd 0 {vdd}
VSS vss 0 0

* RING
X1 n1 n2 vdd vss ibd_inv_4
X2 n2 n3 vdd vss ibd_inv_4
X3 n3 n4 vdd vss ibd_inv_4
X4 n4 n5 vdd vss ibd_inv_4
X5 n5 n6 vdd vss ibd_inv_4
X6 n6 n7 vdd vss ibd_inv_4
X7 n7 n1 vdd vss ibd_inv_4

* SIDE LOADS
X1a n2 s1a vdd vss ibd_inv_4
X1b n2 s1b vdd vss ibd_inv_4
X1c n2 s1c vdd vss ibd_inv_4
X2a n3 s2a vdd vss ibd_inv_4
X2b n3 s2b vdd vss ibd_inv_4
X2c n3 s2c vdd vss ibd_inv_4
X3a n4 s3a vdd vss ibd_inv_4
X3b n4 s3b vdd vss ibd_inv_4
X3c n4 s3c vdd vss ibd_inv_4
X4a n5 s4a vdd vss ibd_inv_4
X4b n5 s4b vdd vss ibd_inv_4
X4c n5 s4c vdd vss ibd_inv_4
X5a n6 s5a vdd vss ibd_inv_4
X5b n6 s5b vdd vss ibd_inv_4
X5c n6 s5c vdd vss ibd_inv_4
X6a n7 s6a vdd vss ibd_inv_4
X6b n7 s6b vdd vss ibd_inv_4
X6c n7 s6c vdd vss ibd_inv_4
X7a n1 s7a vdd vss ibd_inv_4
X7b n1 s7b vdd vss ibd_inv_4
X7c n1 s7c vdd vss ibd_inv_4

* START
* Holding n1 low puts the one conflicting stage at X7, so the ring starts from the same state at every
* corner. The operating point settles every other node from it.
.ic v(n1)=0

.tran 1p 12n

* MEASURES
* Skip two cycles for the start, then time five.
.meas tran cycles_s TRIG v(n1) VAL={vdd/2} RISE=3 TARG v(n1) VAL={vdd/2} RISE=8
.meas tran period_ps PARAM='cycles_s / 5 * 1e12'
.meas tran stage_ps PARAM='period_ps / 14'

.end
