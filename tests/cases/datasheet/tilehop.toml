# datasheet test: the project's part, including limits.toml
include = "limits.toml"

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -32
unit = "dBc"
corners = ["slow"]
reason = "slow only"
about = "reference spur (transistor loop run)"

[[spec]]
name = "fmax_wire2"
figure = "wire2.f_high_ghz"
min = 6.0
unit = "GHz"
about = "doubled-wire view of fmax (transistors, ring bench at 0.30 fF)"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "digital"
about = "failed cases of the logic bench"
