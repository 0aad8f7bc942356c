# Corner crossings

The three sign-off corners pair slow transistors with the cold end of the temperature range, the low supply and the
`wcs` passives, and fast transistors with the hot end, the high supply and the `bcs` passives. The specification's
ranges allow other combinations as well. Before the corners count as closed, the shortest bench of each block runs
once at the crossings below, outside CI.

| Case | Transistors | Supply | Temperature | `res` and `cap` | Set by |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.08 V | -10 C | wcs | the sign-off corner `slow_cold` |
| `fast_hot_low_supply` | ff | 1.08 V | 80 C | bcs | the corner `fast_hot` with `--at vdd=1.08` |
| `slow_cold_passives_bcs` | ss | 1.08 V | -10 C | bcs | a corner of the scratch configuration |
| `fast_hot_passives_wcs` | ff | 1.32 V | 80 C | wcs | a corner of the scratch configuration |

The passive cases keep the supply and temperature of their transistor corner and exchange only the `res` and `cap`
corners. The HBT corner follows the transistors, although the design contains no HBT. The controller supply `vddd`
stays equal to `vdda` in every case, so the `pd`, `adc`, `sleep` and `wake` benches also get `--at vddd=1.08` at
the low-supply crossing.

Each case runs these benches of the sign-off configuration:

| Bench | What it shows |
|---|---|
| `bias` | start-up of the current reference after `pd` falls, the reference currents and `vrs` |
| `loop` | phase margin of the integrator loop in reset and ramp modes |
| `ramp` | ramp deviation from its best-fit line, count size and reset settling |
| `pd` | analog supply current in power-down |
| `adc` | the trim search at 27 C and 1.2 V, then one conversion of 0.55 V from power-down (`HIPRAMP_INPUTS=0.55`) |
| `sleep` | the macro's sleep current with code 0 held, and the analog's current with `vddd` at 0 V |
| `wake` | the macro's wake-up from power-up and from three forced register states, and the switched rail's droop in a count |

## Running the crossings

Run every case with:

    make crossings

The script writes the scratch configuration `build/C/crossings/hipramp_crossings.toml`, which includes the sign-off
configuration and adds the two passive corners. It then runs each case and bench as its own `signoff sim` with its
own `--out` folder (`build/C/crossings/CASE_BENCH`) and log (`build/C/crossings/CASE_BENCH.log`). At most six cores are
busy at once, and an `adc` run takes two of them, because its configuration gives it two workers. When every run is over,
the script reads the figures and row verdicts that `signoff sim` printed and replaces the table at the end of this
page. It exits with a non-zero status when any run is not met.

To repeat some benches after a circuit change, name them:

    tclsh benches/crossings.tcl loop pd

A partial run prints its table and leaves this page unchanged.

## Reading the table

The rows are those of the sign-off configuration, with their limits, judged at the crossing. The verdict of a run
is one of these:

| Verdict | Meaning |
|---|---|
| met | every binding row that the bench feeds holds at the crossing |
| MISSES | the listed binding rows miss their limits at the crossing |
| FAILS TO RUN | a simulation failed, a binding row was not measured, or an expected figure is missing |

Rows that the specification holds at the typical corner only (`codes_typical`, `active_power`) and reported rows
(`raw_gain_error`) are shown with their limits and never gate a crossing. One conversion gives no calibrated code
error, raw offset, 0.86 V trip or model figure, so those rows are listed as not made by one conversion. The
Netlists column repeats what `signoff sim` reports for each run. It names the blocks simulated as schematics, and
a block of the bench that it does not name (the ramp core) ran as its extracted layout.

In the run below every block works at every crossing, and one row misses: `vrs_settle` in the 0.55 V conversion at
fast_hot with a 1.08 V supply (0.29 mV against 0.234 mV). That row misses at the sign-off corners as well and stands
in `signoff/pending` as out of reach, with its three recorded attempts.

The table starts with the md5 of `spice/opamp.spice` that the runs used, because the integrator op-amp is the block
most often re-sized. When any netlist in `spice/` changes while the runs go on, the script names it above the table
and exits with a non-zero status, and you must run the crossings again.

## Macro benches

The `sleep` and `wake` benches came with the macro's supply switch, preset, power-down gate and holds, after the
last whole run below, so they were run on their own with `tclsh benches/crossings.tcl sleep wake` on the tree of
commit d58fdef. That partial run leaves the generated table unchanged, and its figures are these. Every run was
met.

| Case | `macro_sleep_current` (nA) | `vddd_off_current` (nA) | `sleep_holds` | `wake_sequence` failures | Rail good after `pd` falls (ns) | `rail_droop` (%) |
|---|---|---|---|---|---|---|
| `slow_cold` | 0.348 | 0.150 | 1 | 0 | 30.47 | 3.258 |
| `fast_hot_low_supply` | 35.29 | 21.41 | 1 | 0 | 29.37 | 3.583 |
| `slow_cold_passives_bcs` | 0.348 | 0.150 | 1 | 0 | 30.47 | 3.258 |
| `fast_hot_passives_wcs` | 44.27 | 27.68 | 1 | 0 | 23.12 | 3.610 |

## Results

The part below is generated by `benches/crossings.tcl` (`make crossings`), so edit the script rather than the table.

Every run used spice/opamp.spice with md5 `d7c0db4f6ce807a8d184458dce01ab9c`.

| Case | Conditions | Bench | Netlists | Command | Figures | Rows | Verdict |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | bias | Configured netlists | `signoff sim signoff/hipramp.toml bias --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_bias` | startup_us = 0.77663<br>i_cmp_ua = 1.3842<br>i_ramp_ua = 1.7963<br>i_dac_ua = 0.46113<br>i_vref_ua = 2.0866<br>vrs_v = 0.22455 | bias_startup 0.776627 us (at most 1); vref_current 2.086612 uA (at most 3) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | loop | Configured netlists | `signoff sim signoff/hipramp.toml loop --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_loop` | pm_deg = 83.981<br>pm_reset_deg = 83.981<br>pm_025_deg = 88.733<br>pm_055_deg = 89.688<br>pm_085_deg = 90.039 | integrator_pm 83.98149 deg (at least 55) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | ramp | Configured netlists | `signoff sim signoff/hipramp.toml ramp --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_ramp` | inl_mv = 0.072592<br>count_mv = 2.1438<br>reset_settle_ns = 516.62<br>top_mv = 931.82<br>start_offset_mv = -0.4147 | ramp_linearity 0.07259156 mV (at most 1.2) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | pd | Configured netlists | `signoff sim signoff/hipramp.toml pd --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_pd` | current_na = -0.20892<br>current_split_na = 1.9134 | pd_current -0.2089154 nA (at most 50); pd_current_split_supply 1.913441 nA (at most 50) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | adc | Configured netlists | `env HIPRAMP_INPUTS=0.55 signoff sim signoff/hipramp.toml adc --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_adc` | trim_code = 28<br>count_trim_mv = 2.6075<br>count_drift_pct = 0.478<br>code_0p55 = 126<br>wakeup_us = 4.5121<br>active_power_uw = 45.51<br>vrs_settle_mv = 0.0628 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.5121 us (at most 8); active_power 45.51 uW (at most 120, a tt row); model_agreement 0.3953 LSB (at most 1); dnl 0.1018 LSB (at most 0.5, reported); sndr 48.289 dB (at least 46, reported); raw_offset not made by one conversion; raw_gain_error -8.539 % (no limit, reported); trim_window 2.60747 mV (at least 2.56, at most 2.7); count_drift 0.478 % (at least -4, at most 4); vrs_settle 0.0628 mV (at most 0.234) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | sleep | Schematic of pd_gate, rail_switch, rail_good, output_hold, sg13g2_inv_1 and 29 more | `signoff sim signoff/hipramp.toml sleep --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_sleep` | macro_current_na = 0.34136<br>vddd_off_na = 0.14385<br>held_codes = 1 | macro_sleep_current 0.3413624 nA (at most 50); sleep_holds 1 (at least 1); vddd_off_current 0.1438505 nA (at most 50) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | wake | Schematic of pd_gate, rail_switch, rail_good, output_hold | `signoff sim signoff/hipramp.toml wake --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_wake` | failures = 0<br>rail_good_ns = 30.467<br>pd_a_ns = 58.759<br>droop_pct = 3.257 | wake_sequence 0 (at most 0); rail_droop 3.257 % (at most 5) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | bias | Configured netlists | `signoff sim signoff/hipramp.toml bias --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_bias` | startup_us = 0.50842<br>i_cmp_ua = 2.6014<br>i_ramp_ua = 2.1715<br>i_dac_ua = 0.55213<br>i_vref_ua = 2.508<br>vrs_v = 0.22467 | bias_startup 0.5084167 us (at most 1); vref_current 2.508022 uA (at most 3) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | loop | Configured netlists | `signoff sim signoff/hipramp.toml loop --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_loop` | pm_deg = 64.939<br>pm_reset_deg = 64.939<br>pm_025_deg = 73.808<br>pm_055_deg = 75.313<br>pm_085_deg = 76.29 | integrator_pm 64.9394 deg (at least 55) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | ramp | Configured netlists | `signoff sim signoff/hipramp.toml ramp --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_ramp` | inl_mv = 0.19344<br>count_mv = 3.2109<br>reset_settle_ns = 370.96<br>top_mv = 931.94<br>start_offset_mv = 0.0003 | ramp_linearity 0.193435 mV (at most 1.2) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | pd | Configured netlists | `signoff sim signoff/hipramp.toml pd --corner fast_hot --at vdd=1.08 --at vddd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_pd` | current_na = 19.441<br>current_split_na = 23.184 | pd_current 19.44096 nA (at most 50); pd_current_split_supply 23.1843 nA (at most 50) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | adc | Configured netlists | `env HIPRAMP_INPUTS=0.55 signoff sim signoff/hipramp.toml adc --corner fast_hot --at vdd=1.08 --at vddd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_adc` | trim_code = 13<br>count_trim_mv = 2.589<br>count_drift_pct = 1.8<br>code_0p55 = 124<br>wakeup_us = 4.4721<br>active_power_uw = 63.48<br>vrs_settle_mv = 0.0134 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.4721 us (at most 8); active_power 63.48 uW (at most 120, a tt row); model_agreement 0.0244 LSB (at most 1); dnl 0.1361 LSB (at most 0.5, reported); sndr 48.027 dB (at least 46, reported); raw_offset not made by one conversion; raw_gain_error 36.938 % (no limit, reported); trim_window 2.58898 mV (at least 2.56, at most 2.7); count_drift 1.8 % (at least -4, at most 4); vrs_settle 0.0134 mV (at most 0.234) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | sleep | Schematic of pd_gate, rail_switch, rail_good, output_hold, sg13g2_inv_1 and 29 more | `signoff sim signoff/hipramp.toml sleep --corner fast_hot --at vdd=1.08 --at vddd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_sleep` | macro_current_na = 35.032<br>vddd_off_na = 21.145<br>held_codes = 1 | macro_sleep_current 35.03203 nA (at most 50); sleep_holds 1 (at least 1); vddd_off_current 21.1447 nA (at most 50) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | wake | Schematic of pd_gate, rail_switch, rail_good, output_hold | `signoff sim signoff/hipramp.toml wake --corner fast_hot --at vdd=1.08 --at vddd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_wake` | failures = 0<br>rail_good_ns = 29.375<br>pd_a_ns = 58.493<br>droop_pct = 3.585 | wake_sequence 0 (at most 0); rail_droop 3.585 % (at most 5) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | bias | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml bias --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_bias` | startup_us = 0.65132<br>i_cmp_ua = 1.7365<br>i_ramp_ua = 2.1854<br>i_dac_ua = 0.56<br>i_vref_ua = 2.5465<br>vrs_v = 0.22467 | bias_startup 0.6513151 us (at most 1); vref_current 2.546524 uA (at most 3) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | loop | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml loop --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_loop` | pm_deg = 74.241<br>pm_reset_deg = 74.241<br>pm_025_deg = 81.783<br>pm_055_deg = 82.614<br>pm_085_deg = 82.948 | integrator_pm 74.2411 deg (at least 55) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | ramp | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml ramp --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_ramp` | inl_mv = 0.10672<br>count_mv = 3.17<br>reset_settle_ns = 383.62<br>top_mv = 932.21<br>start_offset_mv = 0.01 | ramp_linearity 0.1067166 mV (at most 1.2) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | pd | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml pd --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_pd` | current_na = -0.20895<br>current_split_na = -0.19223 | pd_current -0.2089456 nA (at most 50); pd_current_split_supply -0.1922302 nA (at most 50) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | adc | Configured netlists | `env HIPRAMP_INPUTS=0.55 signoff sim build/C/crossings/hipramp_crossings.toml adc --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_adc` | trim_code = 14<br>count_trim_mv = 2.6424<br>count_drift_pct = 0.491<br>code_0p55 = 124<br>wakeup_us = 4.4721<br>active_power_uw = 54.02<br>vrs_settle_mv = 0.0029 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.4721 us (at most 8); active_power 54.02 uW (at most 120, a tt row); model_agreement 0.2275 LSB (at most 1); dnl 0.1202 LSB (at most 0.5, reported); sndr 48.302 dB (at least 46, reported); raw_offset not made by one conversion; raw_gain_error 35.251 % (no limit, reported); trim_window 2.64239 mV (at least 2.56, at most 2.7); count_drift 0.491 % (at least -4, at most 4); vrs_settle 0.0029 mV (at most 0.234) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | sleep | Schematic of pd_gate, rail_switch, rail_good, output_hold, sg13g2_inv_1 and 29 more | `signoff sim build/C/crossings/hipramp_crossings.toml sleep --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_sleep` | macro_current_na = 1.6158<br>vddd_off_na = 1.2425<br>held_codes = 1 | macro_sleep_current 1.615754 nA (at most 50); sleep_holds 1 (at least 1); vddd_off_current 1.242487 nA (at most 50) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | wake | Schematic of pd_gate, rail_switch, rail_good, output_hold | `signoff sim build/C/crossings/hipramp_crossings.toml wake --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_wake` | failures = 0<br>rail_good_ns = 30.467<br>pd_a_ns = 58.759<br>droop_pct = 3.257 | wake_sequence 0 (at most 0); rail_droop 3.257 % (at most 5) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | bias | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml bias --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_bias` | startup_us = 0.71334<br>i_cmp_ua = 2.2532<br>i_ramp_ua = 1.7985<br>i_dac_ua = 0.45741<br>i_vref_ua = 2.0553<br>vrs_v = 0.22444 | bias_startup 0.7133391 us (at most 1); vref_current 2.055326 uA (at most 3) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | loop | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml loop --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_loop` | pm_deg = 74.635<br>pm_reset_deg = 74.635<br>pm_025_deg = 80.463<br>pm_055_deg = 82.36<br>pm_085_deg = 83.55 | integrator_pm 74.6349 deg (at least 55) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | ramp | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml ramp --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_ramp` | inl_mv = 0.13456<br>count_mv = 2.1887<br>reset_settle_ns = 492.15<br>top_mv = 931.65<br>start_offset_mv = 0.0077 | ramp_linearity 0.1345604 mV (at most 1.2) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | pd | Configured netlists | `signoff sim build/C/crossings/hipramp_crossings.toml pd --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_pd` | current_na = 25.08<br>current_split_na = 28.865 | pd_current 25.07973 nA (at most 50); pd_current_split_supply 28.86454 nA (at most 50) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | adc | Configured netlists | `env HIPRAMP_INPUTS=0.55 signoff sim build/C/crossings/hipramp_crossings.toml adc --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_adc` | trim_code = 27<br>count_trim_mv = 2.588<br>count_drift_pct = 2.551<br>code_0p55 = 124<br>wakeup_us = 4.4721<br>active_power_uw = 72.41<br>vrs_settle_mv = 0.0141 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.4721 us (at most 8); active_power 72.41 uW (at most 120, a tt row); model_agreement 0.1844 LSB (at most 1); dnl 0.1545 LSB (at most 0.5, reported); sndr 48.296 dB (at least 46, reported); raw_offset not made by one conversion; raw_gain_error -6.66 % (no limit, reported); trim_window 2.58805 mV (at least 2.56, at most 2.7); count_drift 2.551 % (at least -4, at most 4); vrs_settle 0.0141 mV (at most 0.234) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | sleep | Schematic of pd_gate, rail_switch, rail_good, output_hold, sg13g2_inv_1 and 29 more | `signoff sim build/C/crossings/hipramp_crossings.toml sleep --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_sleep` | macro_current_na = 43.806<br>vddd_off_na = 27.215<br>held_codes = 1 | macro_sleep_current 43.80599 nA (at most 50); sleep_holds 1 (at least 1); vddd_off_current 27.21454 nA (at most 50) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | wake | Schematic of pd_gate, rail_switch, rail_good, output_hold | `signoff sim build/C/crossings/hipramp_crossings.toml wake --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_wake` | failures = 0<br>rail_good_ns = 23.126<br>pd_a_ns = 58.365<br>droop_pct = 3.609 | wake_sequence 0 (at most 0); rail_droop 3.609 % (at most 5) | met |
