[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss"
process = "ss"

[[spec]]
name = "out_low"
figure = "vco.f_low_ghz"
max = 5.2
unit = "GHz"

[[spec]]
name = "bandwidth"
figure = "loop.bandwidth_mhz"
min = 12
max = 30
unit = "MHz"
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
