include = "tests/cases/config_limits.toml"

[library]
cells = ["bias", "ramp_core"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"
minutes = 10

[[spec]]
name = "late_row"
figure = "loop.pm_deg"
min = 55
out_of_reach = [
    "doc/one.md",
    # a comment inside the array
    "doc/two.md",
]
about = "a row after an array over lines"

[[corner]]
name = "tt"
params = {vddd = 1.2}
