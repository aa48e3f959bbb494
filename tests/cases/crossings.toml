include = "tests/cases/crossings_limits.toml"
name = "crossings_case"

[[bench]]
name = "op"
deck = "bench/op.sp"

[[bench]]
name = "stb2"
deck = "bench/stb2.sp"
post = "tclsh bench/tian.tcl run1.txt run2.txt"

[[spec]]
name = "tail_headroom"
figure = "op.tail_vsd_mv"
min = 100  # a comment after a value
unit = "mV"

[[spec]]
name = "pair_forward_bias_hot"
figure = "op.fwd_mv"
max = 0
corners = ["ff_hot"]
reason = "the forward bias must vanish at 70 C"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.54
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "ff_low_supply"
process = "ff"
vdd = 0.54
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 0.54
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 0.66
temp = 70
res = "high"
cap = "high"
