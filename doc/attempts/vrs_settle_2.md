# vrs at the count start, attempt 2: 2.7 pF hold capacitor

The hold capacitor was two 30 x 30 um `cap_cmim` units (2.7 pF), in a scratch copy of the project.

| Run | Netlist | Figure |
|---|---|---|
| `HIPRAMP_INPUTS="0.75 0.86" signoff sim signoff/hipramp.toml adc --corner slow_cold,fast_hot --samples 0 -j 2` | extracted first layout of the core | `vrs` before the 0.86 V count 0.183 mV at slow_cold (0.231 mV at 1.35 pF), 0.100 mV at fast_hot (0.233 mV) |
| `signoff sim signoff/hipramp.toml bias --corner tt,slow_cold,fast_hot --samples 0 -j 3` | schematic | `bias_startup` 1.25 us at slow_cold, over its 1 us limit |

Rejected: the reference current follows `vrs` with the divider's time constant, so the bias start-up fails.
