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

Every run used spice/opamp.spice with md5 `4db6b4b9ff97820f8add74595f331af6`.

| Case | Conditions | Bench | Netlists | Command | Figures | Rows | Verdict |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | bias | Schematic of bias | `signoff sim signoff/hipramp.toml bias --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_bias` | startup_us = 0.68115<br>i_cmp_ua = 1.3936<br>i_ramp_ua = 1.7963<br>i_dac_ua = 0.46113<br>i_vref_ua = 2.0866<br>vrs_v = 0.22455 | bias_startup 0.6811537 us (at most 1); vref_current 2.086612 uA (at most 3) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | loop | Schematic of bias, sampler, comparator | `signoff sim signoff/hipramp.toml loop --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_loop` | pm_deg = 80.216<br>pm_reset_deg = 80.216<br>pm_025_deg = 85.027<br>pm_055_deg = 84.874<br>pm_085_deg = 84.441 | integrator_pm 80.21615 deg (at least 55) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | ramp | Schematic of bias, sampler, comparator | `signoff sim signoff/hipramp.toml ramp --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_ramp` | inl_mv = 0.064042<br>count_mv = 2.1437<br>reset_settle_ns = 454.5<br>top_mv = 931.7<br>start_offset_mv = -0.005 | ramp_linearity 0.06404194 mV (at most 1.2) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | pd | Schematic of bias, sampler, comparator | `signoff sim signoff/hipramp.toml pd --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_pd` | current_na = 0.10614<br>current_split_na = 0.10732 | pd_current 0.1061382 nA (at most 50); pd_current_split_supply 0.1073241 nA (at most 50) | met |
| slow_cold | ss, 1.08 V, -10 C, res and cap wcs | adc | Schematic of bias, sampler, comparator | `env HIPRAMP_INPUTS=0.55 signoff sim signoff/hipramp.toml adc --corner slow_cold --samples 0 -j 1 --out build/C/crossings/slow_cold_adc` | trim_code = 28<br>count_trim_mv = 2.6074<br>count_drift_pct = 0.453<br>code_0p55 = 125<br>wakeup_us = 4.2721<br>active_power_uw = 43.45<br>vrs_settle_mv = 0.1425 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.2721 us (at most 8); active_power 43.45 uW (at most 120, a tt row); model_agreement not made by one conversion; dnl not made by one conversion; sndr not made by one conversion; raw_offset not made by one conversion; raw_gain_error -8.546 % (no limit, reported); trim_window 2.60736 mV (at least 2.56, at most 2.7); count_drift 0.453 % (at least -4, at most 4); vrs_settle 0.1425 mV (at most 0.234); trip_086 not made by one conversion | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | bias | Schematic of bias | `signoff sim signoff/hipramp.toml bias --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_bias` | startup_us = 0.47256<br>i_cmp_ua = 2.6213<br>i_ramp_ua = 2.1716<br>i_dac_ua = 0.55216<br>i_vref_ua = 2.508<br>vrs_v = 0.22467 | bias_startup 0.4725557 us (at most 1); vref_current 2.508021 uA (at most 3) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | loop | Schematic of bias, sampler, comparator | `signoff sim signoff/hipramp.toml loop --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_loop` | pm_deg = 69.03<br>pm_reset_deg = 69.03<br>pm_025_deg = 76.043<br>pm_055_deg = 75.608<br>pm_085_deg = 75.415 | integrator_pm 69.0297 deg (at least 55) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | ramp | Schematic of bias, sampler, comparator | `signoff sim signoff/hipramp.toml ramp --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_ramp` | inl_mv = 0.18444<br>count_mv = 3.2075<br>reset_settle_ns = 321.24<br>top_mv = 931.77<br>start_offset_mv = 0.0005 | ramp_linearity 0.1844442 mV (at most 1.2) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | pd | Schematic of bias, sampler, comparator | `signoff sim signoff/hipramp.toml pd --corner fast_hot --at vdd=1.08 --at vddd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_pd` | current_na = 18.809<br>current_split_na = 22.545 | pd_current 18.80909 nA (at most 50); pd_current_split_supply 22.54524 nA (at most 50) | met |
| fast_hot_low_supply | ff, 1.08 V, 80 C, res and cap bcs | adc | Schematic of bias, sampler, comparator | `env HIPRAMP_INPUTS=0.55 signoff sim signoff/hipramp.toml adc --corner fast_hot --at vdd=1.08 --at vddd=1.08 --samples 0 -j 1 --out build/C/crossings/fast_hot_low_supply_adc` | trim_code = 13<br>count_trim_mv = 2.588<br>count_drift_pct = 1.616<br>code_0p55 = 124<br>wakeup_us = 4.2521<br>active_power_uw = 68.83<br>vrs_settle_mv = 0.2898 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.2521 us (at most 8); active_power 68.83 uW (at most 120, a tt row); model_agreement not made by one conversion; dnl not made by one conversion; sndr not made by one conversion; raw_offset not made by one conversion; raw_gain_error 36.783 % (no limit, reported); trim_window 2.58796 mV (at least 2.56, at most 2.7); count_drift 1.616 % (at least -4, at most 4); trip_086 not made by one conversion | MISSES vrs_settle 0.2898 mV (at most 0.234) |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | bias | Schematic of bias | `signoff sim build/C/crossings/hipramp_crossings.toml bias --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_bias` | startup_us = 0.45803<br>i_cmp_ua = 1.7512<br>i_ramp_ua = 2.1854<br>i_dac_ua = 0.56001<br>i_vref_ua = 2.5465<br>vrs_v = 0.22467 | bias_startup 0.4580308 us (at most 1); vref_current 2.546524 uA (at most 3) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | loop | Schematic of bias, sampler, comparator | `signoff sim build/C/crossings/hipramp_crossings.toml loop --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_loop` | pm_deg = 71.654<br>pm_reset_deg = 71.654<br>pm_025_deg = 79.186<br>pm_055_deg = 78.984<br>pm_085_deg = 78.531 | integrator_pm 71.6542 deg (at least 55) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | ramp | Schematic of bias, sampler, comparator | `signoff sim build/C/crossings/hipramp_crossings.toml ramp --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_ramp` | inl_mv = 0.081408<br>count_mv = 3.1698<br>reset_settle_ns = 338.96<br>top_mv = 932.11<br>start_offset_mv = 0 | ramp_linearity 0.08140841 mV (at most 1.2) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | pd | Schematic of bias, sampler, comparator | `signoff sim build/C/crossings/hipramp_crossings.toml pd --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_pd` | current_na = 0.92553<br>current_split_na = 0.10733 | pd_current 0.925534 nA (at most 50); pd_current_split_supply 0.1073252 nA (at most 50) | met |
| slow_cold_passives_bcs | ss, 1.08 V, -10 C, res and cap bcs | adc | Schematic of bias, sampler, comparator | `env HIPRAMP_INPUTS=0.55 signoff sim build/C/crossings/hipramp_crossings.toml adc --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/C/crossings/slow_cold_passives_bcs_adc` | trim_code = 14<br>count_trim_mv = 2.6419<br>count_drift_pct = 0.465<br>code_0p55 = 123<br>wakeup_us = 4.2321<br>active_power_uw = 52.59<br>vrs_settle_mv = 0.1494 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.2321 us (at most 8); active_power 52.59 uW (at most 120, a tt row); model_agreement not made by one conversion; dnl not made by one conversion; sndr not made by one conversion; raw_offset not made by one conversion; raw_gain_error 35.237 % (no limit, reported); trim_window 2.64192 mV (at least 2.56, at most 2.7); count_drift 0.465 % (at least -4, at most 4); vrs_settle 0.1494 mV (at most 0.234); trip_086 not made by one conversion | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | bias | Schematic of bias | `signoff sim build/C/crossings/hipramp_crossings.toml bias --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_bias` | startup_us = 0.67939<br>i_cmp_ua = 2.2674<br>i_ramp_ua = 1.7986<br>i_dac_ua = 0.45743<br>i_vref_ua = 2.0553<br>vrs_v = 0.22444 | bias_startup 0.6793922 us (at most 1); vref_current 2.055326 uA (at most 3) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | loop | Schematic of bias, sampler, comparator | `signoff sim build/C/crossings/hipramp_crossings.toml loop --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_loop` | pm_deg = 78.987<br>pm_reset_deg = 78.987<br>pm_025_deg = 82.891<br>pm_055_deg = 82.547<br>pm_085_deg = 82.317 | integrator_pm 78.9875 deg (at least 55) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | ramp | Schematic of bias, sampler, comparator | `signoff sim build/C/crossings/hipramp_crossings.toml ramp --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_ramp` | inl_mv = 0.128<br>count_mv = 2.1867<br>reset_settle_ns = 417.63<br>top_mv = 931.38<br>start_offset_mv = 0.0004 | ramp_linearity 0.1279986 mV (at most 1.2) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | pd | Schematic of bias, sampler, comparator | `signoff sim build/C/crossings/hipramp_crossings.toml pd --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_pd` | current_na = 24.722<br>current_split_na = 28.501 | pd_current 24.7222 nA (at most 50); pd_current_split_supply 28.50079 nA (at most 50) | met |
| fast_hot_passives_wcs | ff, 1.32 V, 80 C, res and cap wcs | adc | Schematic of bias, sampler, comparator | `env HIPRAMP_INPUTS=0.55 signoff sim build/C/crossings/hipramp_crossings.toml adc --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/C/crossings/fast_hot_passives_wcs_adc` | trim_code = 27<br>count_trim_mv = 2.5874<br>count_drift_pct = 2.43<br>code_0p55 = 124<br>wakeup_us = 4.2521<br>active_power_uw = 77.69<br>vrs_settle_mv = 0.1852 | codes_typical not made by one conversion; codes_corners not made by one conversion; wakeup 4.2521 us (at most 8); active_power 77.69 uW (at most 120, a tt row); model_agreement not made by one conversion; dnl not made by one conversion; sndr not made by one conversion; raw_offset not made by one conversion; raw_gain_error -6.752 % (no limit, reported); trim_window 2.58739 mV (at least 2.56, at most 2.7); count_drift 2.43 % (at least -4, at most 4); vrs_settle 0.1852 mV (at most 0.234); trip_086 not made by one conversion | met |
