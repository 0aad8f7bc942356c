[[bench]]
name = "loop"
deck = "benches/loop.sp"
minutes = 10

[[fault]]
name = "slip"
patch = "tests/faults/slip.patch"
fails = "lvs"
