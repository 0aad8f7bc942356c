# vrs at the count start, attempt 1: 1.35 pF hold capacitor (taken)

The `vrs` hold capacitor in `bias` grew from 0.34 pF to one 30 x 30 um `cap_cmim` unit (1.35 pF).

| Run | Netlist | Worst `vrs_settle_mv` | Where | `bias_startup` at slow_cold |
|---|---|---|---|---|
| `signoff sim signoff/hipramp.toml adc --corner tt,slow_cold,fast_hot --samples 0 -j 3` | extracted first layout of the core | 0.2975 mV | slow_cold, second 0.75 V conversion | 0.68 us |

Against 0.234 mV the row is missed. The capacitor stays, because attempts 2 and 3 lost more elsewhere.
