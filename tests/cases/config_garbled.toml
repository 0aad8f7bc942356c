[[bench]]
name = "loop"
minutes: 10
