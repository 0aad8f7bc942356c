# limits included by config_main.toml
[[spec]]
name = "first_row"
figure = "adc.err_max_lsb"
max = 1.0
corners = ["tt", "slow_cold"]
stretch = true
