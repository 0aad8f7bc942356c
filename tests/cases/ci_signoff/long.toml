include = "tests/cases/config_limits.toml"

[[bench]]
name = "convert"
command = "tclsh benches/adc.tcl --workers $workers"
minutes = 30

[[bench]]
name = "short"
deck = "benches/short.sp"
minutes = 10
