[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"

[[spec]]
name = "window_row"
figure = "bench.v"
min = 1.385
max = 1.535
unit = "V"
samples = 2

[[spec]]
name = "stretch_row"
figure = "bench.i"
max = 5
stretch = true
