include = "signoff/demo.limits.toml"

[[spec]]
name = "own_row"
figure = "bench.x"
max = 10
unit = "%"
corners = ["tt"]

[[cell]]
name = "demo_core"
layout = "build/demo_core.gds"

[[bench]]
name = "bench"
deck = "benches/with_core.sp"

[[bench]]
name = "leaf"
deck = "benches/without_core.sp"
