[[bench]]
name = "decide"
deck = "benches/decide.sp"
minutes = 10
