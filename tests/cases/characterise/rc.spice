* One RC section, 1 kohm and 1 pF
.subckt rc IN OUT
R1 IN OUT 1k
C1 OUT 0 1p
.ends rc
