# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

# FO4 REFERENCE
[[spec]]
name = "fo4_tt"
figure = "fo4.fo4_ps"
corners = ["tt"]
reason = "each corner has its own bound"
max = 70.6
unit = "ps"

[[spec]]
name = "fo4_ss"
figure = "fo4.fo4_ps"
corners = ["ss"]
reason = "each corner has its own bound"
max = 110.9
unit = "ps"

# DOMINO AND2 TIMING
[[spec]]
name = "dand2_t_prech"
figure = "dand2.t_prech_fo4"
max = 4.2
unit = "FO4"

[[spec]]
name = "dand2_t_hold"
figure = "dand2.t_hold_fo4"
min = -4.2
max = 0
unit = "FO4"
