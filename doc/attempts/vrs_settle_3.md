# vrs at the count start, attempt 3: 2.0 pF hold capacitor

The hold capacitor was a 30 x 30 um and a 21 x 21 um `cap_cmim` unit (about 2.0 pF), in a scratch copy of the project.

| Run | Netlist | Figure |
|---|---|---|
| `signoff sim signoff/hipramp.toml adc --corner slow_cold --samples 0` | extracted first layout of the core | first conversions within 0.172 mV, but the second 0.75 V conversion 0.445 mV (0.2975 mV at 1.35 pF) |
| `signoff sim signoff/hipramp.toml bias --corner tt,slow_cold,fast_hot --samples 0 -j 3` | schematic | `bias_startup` 0.96 us at slow_cold, within 4 % of its 1 us limit |

Rejected: the kick of the integrator reset after each code decays more slowly within the 24 sampling clocks, so
repeated conversions get worse.
