include = "wire_limits.toml"

[[bench]]
name = "vco"
command = "true"

[[bench]]
name = "loop"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "runs in Icarus"

[[bench]]
name = "startup"
deck = "startup.sp"

[[spec]]
name = "ten_count"
figure = "loop.ten_count"
min = 10
max = 10
unit = "edges"
corners = ["tt"]
