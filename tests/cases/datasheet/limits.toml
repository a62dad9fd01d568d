# datasheet test: the specification's part (typed in; corners and three rows)
[[corner]]
name = "typ"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "fmax"
figure = "blocks.f_high_ghz"
min = 6.0
unit = "GHz"
about = "highest frequency (transistors, ring bench)"

[[spec]]
name = "settle"
figure = "blocks.hop_settle_ns"
max = 200
unit = "ns"
about = "hop settling (model, parameters from the benches)"

[[spec]]
name = "settle_stretch"
figure = "blocks.hop_settle_ns"
max = 100
unit = "ns"
stretch = true
corners = ["typ"]
reason = "typical only"
about = "stretch: hop settling in 100 ns (model)"

[[spec]]
name = "jitter"
figure = "blocks.rj_ps"
max = 4
unit = "ps"
about = "random jitter (model)"

[[spec]]
name = "jitter_stretch"
figure = "blocks.rj_ps"
max = 3
unit = "ps"
stretch = true
about = "stretch: random jitter 3 ps (model estimate)"

[[spec]]
name = "spread"
figure = "blocks.spread_pct"
stretch = true
unit = "%"
about = "reported spread (transistors)"
