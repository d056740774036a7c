# Rule table for the generator tests, in which every rule and spacing has a value of its own.
# Rules that share a value in the SG13G2 Layout Rules (Gat.b and Gat.c, Cnt.c and Cnt.d, M1.c1 and
# V1.c1, for example) are moved apart by 5 nm steps, so that a generator that asks for the wrong one
# of two equal rules draws a different shape. The values are not the kit's and are never drawn.

# LAYERS
[[layer]]
name = "Activ"
purpose = "drawing"
gds = 1
datatype = 0
section = "2 Layer Table"

[[layer]]
name = "GatPoly"
purpose = "drawing"
gds = 5
datatype = 0
section = "2 Layer Table"

[[layer]]
name = "Cont"
purpose = "drawing"
gds = 6
datatype = 0
section = "2 Layer Table"

[[layer]]
name = "Metal1"
purpose = "drawing"
gds = 8
datatype = 0
section = "2 Layer Table"

[[layer]]
name = "Metal1"
purpose = "pin"
gds = 8
datatype = 2
section = "2 Layer Table"

[[layer]]
name = "Metal1"
purpose = "text"
gds = 8
datatype = 25
section = "2 Layer Table"

[[layer]]
name = "pSD"
purpose = "drawing"
gds = 14
datatype = 0
section = "2 Layer Table"

[[layer]]
name = "Via1"
purpose = "drawing"
gds = 19
datatype = 0
section = "2 Layer Table"

[[layer]]
name = "Metal2"
purpose = "drawing"
gds = 10
datatype = 0
section = "2 Layer Table"

[[layer]]
name = "NWell"
purpose = "drawing"
gds = 31
datatype = 0
section = "2 Layer Table"

# The kit's cells and place-and-route abstracts take the cell outline from the boundary purpose.
# The layer table of the layout rules lists prBoundary drawing (189/0) only. The boundary purpose
# (189/4) is taken from the kit's KLayout layer properties.
[[layer]]
name = "prBoundary"
purpose = "boundary"
gds = 189
datatype = 4
section = "SG13G2 KLayout layer properties, prBoundary.boundary"

# NWELL
[[rule]]
name = "NW.a"
value = 0.62
section = "5.1 NWell"

[[rule]]
name = "NW.c"
value = 0.31
section = "5.1 NWell"

[[rule]]
name = "NW.d"
value = 0.315
section = "5.1 NWell"

[[rule]]
name = "NW.e"
value = 0.24
section = "5.1 NWell"

[[rule]]
name = "NW.f"
value = 0.245
section = "5.1 NWell"

# ACTIV
[[rule]]
name = "Act.a"
value = 0.15
section = "5.5 Activ"

[[rule]]
name = "Act.b"
value = 0.21
section = "5.5 Activ"

[[rule]]
name = "Act.c"
value = 0.23
section = "5.5 Activ"

[[rule]]
name = "Act.d"
value = 0.122
unit = "um2"
section = "5.5 Activ"

# GATPOLY
[[rule]]
name = "Gat.a"
value = 0.13
section = "5.8 GatPoly"

[[rule]]
name = "Gat.b"
value = 0.18
section = "5.8 GatPoly"

[[rule]]
name = "Gat.c"
value = 0.185
section = "5.8 GatPoly"

[[rule]]
name = "Gat.d"
value = 0.07
section = "5.8 GatPoly"

[[rule]]
name = "Gat.e"
value = 0.09
unit = "um2"
section = "5.8 GatPoly"

# PSD
[[rule]]
name = "pSD.a"
value = 0.32
section = "5.10 pSD"

[[rule]]
name = "pSD.b"
value = 0.325
section = "5.10 pSD"

[[rule]]
name = "pSD.c"
value = 0.195
section = "5.10 pSD"

[[rule]]
name = "pSD.c1"
value = 0.03
section = "5.10 pSD"

[[rule]]
name = "pSD.d"
value = 0.2
section = "5.10 pSD"

[[rule]]
name = "pSD.d1"
value = 0.035
section = "5.10 pSD"

[[rule]]
name = "pSD.i"
value = 0.3
section = "5.10 pSD"

[[rule]]
name = "pSD.j"
value = 0.305
section = "5.10 pSD"

[[rule]]
name = "pSD.k"
value = 0.25
unit = "um2"
section = "5.10 pSD"

# CONT
[[rule]]
name = "Cnt.a"
value = 0.16
section = "5.14 Cont"

[[rule]]
name = "Cnt.b"
value = 0.205
section = "5.14 Cont"

# The relaxed 0.05 um of section 8.1.2 holds only inside DigiBnd, which the cells do not draw.
[[rule]]
name = "Cnt.c"
value = 0.075
section = "5.14 Cont"

[[rule]]
name = "Cnt.d"
value = 0.065
section = "5.14 Cont"

[[rule]]
name = "Cnt.e"
value = 0.14
section = "5.14 Cont"

[[rule]]
name = "Cnt.f"
value = 0.11
section = "5.14 Cont"

[[rule]]
name = "Cnt.g1"
value = 0.095
section = "5.14 Cont"

[[rule]]
name = "Cnt.g2"
value = 0.1
section = "5.14 Cont"

# METAL1
[[rule]]
name = "M1.a"
value = 0.17
section = "5.16 Metal1"

[[rule]]
name = "M1.b"
value = 0.22
section = "5.16 Metal1"

[[rule]]
name = "M1.c"
value = 0.0
section = "5.16 Metal1"

[[rule]]
name = "M1.c1"
value = 0.05
section = "5.16 Metal1"

[[rule]]
name = "M1.d"
value = 0.091
unit = "um2"
section = "5.16 Metal1"

[[rule]]
name = "M1.e"
value = 0.225
section = "5.16 Metal1"

# METAL2, for the routing tracks over the row
[[rule]]
name = "Mn.a"
value = 0.215
section = "5.17 Metal(n=2-5)"

[[rule]]
name = "Mn.b"
value = 0.235
section = "5.17 Metal(n=2-5)"

# VIA1, for pin landings
[[rule]]
name = "V1.a"
value = 0.19
section = "5.19 Via1"

[[rule]]
name = "V1.b"
value = 0.255
section = "5.19 Via1"

[[rule]]
name = "V1.c"
value = 0.01
section = "5.19 Via1"

[[rule]]
name = "V1.c1"
value = 0.055
section = "5.19 Via1"

# LATCH-UP
[[rule]]
name = "LU.a"
value = 20.0
section = "7.2.2 Additional Rules for Substrate and NWell Ties"

[[rule]]
name = "LU.b"
value = 20.005
section = "7.2.2 Additional Rules for Substrate and NWell Ties"

[[rule]]
name = "LU.d"
value = 6.0
section = "7.2.2 Additional Rules for Substrate and NWell Ties"

[[rule]]
name = "LU.d1"
value = 6.005
section = "7.2.2 Additional Rules for Substrate and NWell Ties"

# OWN SPACINGS
# Pin metal keeps the M1.e distance from every other Metal1, so that a router may widen it or land a
# via endcap in either direction without a fresh spacing violation.
[[spacing]]
name = "m1_pin_space"
value = 0.26
widens = "M1.b"
reason = "pin access from Via1 in either direction"

