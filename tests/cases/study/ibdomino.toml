include = "signoff/ibdomino.limits.toml"

[[corner]]
name = "tt"
lib = ["lib/ibdomino_tt_1p20V_25C.lib"]

[[corner]]
name = "ss"
lib = ["lib/ibdomino_ss_1p08V_125C.lib"]

# BENCHES
[[bench]]
name = "fo4"
deck = "benches/fo4.sp"

[[bench]]
name = "fo4_ring"
deck = "benches/fo4_ring.sp"

[[bench]]
name = "dand2"
deck = "benches/dand2.sp"

[[bench]]
name = "dand2_hold_data"
deck = "benches/dand2_hold_data.sp"

[[spec]]
name = "fo4_ring_tt"
figure = "fo4_ring.stage_ps"
corners = ["tt"]
reason = "the ring is compared with the chain at the typical corner only"
stretch = true
unit = "ps"

[[spec]]
name = "dand2_hold_data"
figure = "dand2_hold_data.y_held_pct"
min = 90
unit = "%"
