# a limits file, which CI never runs on its own
[[bench]]
name = "longest"
deck = "benches/longest.sp"
minutes = 100
