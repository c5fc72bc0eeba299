include = "signoff/demo.limits.toml"

[[spec]]
name = "own_row"
figure = "bench.x"
max = 10
unit = "%"
corners = ["tt"]
