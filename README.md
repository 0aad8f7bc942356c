# hipramp

hipramp is an 8-bit single-slope ADC hard macro on IHP SG13G2 for a duty-cycled wearable biopotential and PPG
sensor hub. It sleeps at nanoamps, wakes when `pd` falls, and delivers a correct first code within 8 us, from
1.08 to 1.32 V and -10 to 80 C. The input is sampled on the bottom plate of a MIM capacitor whose top plate sits
at `vref`, and an integrator ramp then drives that bottom plate, so the comparator always decides at the same
common mode. The 50 MHz clock counts the ramp, and the count at the first comparator trip is the code.

```
 vin ─[1k]─ sampler ── B ──┤├ Cs ── T ─────────── comparator ── cmp ──► controller ──► code[7:0], valid
              │  input TG    │                    (preamp, latch,            │  pd, rst, phi_top,
              │  ramp TG ◄── ramp                  output latch)             │  phi_in, phi_ramp, clr
              │  top TG to vref                   ▲ vref  ▲ clk              │
 vref ─[100]──┴───────────────────────────────────┘                          │
                                        ramp core: op-amp, Cr 2 pF, ramp DAC (trim[5:0]) ◄─┘
 bias: beta multiplier and vrs/R ramp reference on rppd, start-up, power-down ──► ib_cmp, ib_ramp, ib_dac, vrs
```

The ramp DAC is a set of NMOS legs in weak inversion at the integrator's virtual ground (`vrs`, 0.224 V). Its
reference stack sinks `ib_dac`, a copy of the resistor current `vrs/R`, and an amplifier holds that stack's drain at
`vrs` as well, so the legs and the stack see the same drain voltage. A leg whose trim bit is 0 has its bottom
node tied to the virtual ground, so its inner nodes never charge from the virtual ground during a ramp. With the
trim code held from 27 C and 1.2 V, the count size at slow_cold and fast_hot then stays within 2.3 % of its value
at 27 C and 1.2 V (`count_drift` below).

## Results

The ramp core (op-amp, ramp DAC with its reference, `Cr`) is drawn and every row of `signoff/hipramp.toml` runs on
its extracted netlist: Magic's extraction with wiring capacitance (no wire resistance), through `signoff extract`,
with its unit fingers merged into the schematic's devices by `tools/merge_extracted.tcl` (`make extract`). The bias,
the sampler and the comparator are simulated from their schematics (kit devices with junction areas and estimated
wire loads), and for that reason the sign-off tool labels the rows "on the schematic". `core_pm` runs on
Magic's netlist of the core as extracted, in `signoff/ramp_core.toml`. The model rows come from the real-number
model with the parameters that the `adc` bench characterises at the same corner and sample. Every figure below
comes from `.ci/run` on a clean clone of commit 994c314, which differs from the commit that carries this table
only in this README and the figures of the reasons in `signoff/pending` (`signoff run signoff/hipramp.toml`,
SIGNOFF OPEN with every failing item on the pending list, and `signoff run signoff/ramp_core.toml`, SIGNOFF
PASS), except the schematic figures, which are named in the notes below the table. The runs of 10339e4, which the
datasheet and its plots name, and of fee3796 gave every figure the same to the printed digit. The datasheet (`doc/datasheet.md`) gives the same figures with the model's parameters
and plots.

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| `codes_typical` | at most 1 LSB, tt | 0.554 |  |  | LSB | extracted core |
| `codes_corners` | at most 2 LSB | 0.554 | 0.559 | 0.755 | LSB | extracted core |
| `codes_mismatch` | at most 2 LSB, 3 samples at tt | worst 0.564 (0.559, 0.564, 0.000) |  |  | LSB | extracted core |
| `wakeup` | at most 8 us | 6.672 | 6.632 | 6.552 | us | extracted core |
| `wakeup` | at most 8 us | 6.652 | 6.712 | 6.532 | us | schematic (note 1) |
| `active_power` | at most 120 uW, tt | 65.78 |  |  | uW | extracted core |
| `bias_startup` | at most 1 us | 0.567 | 0.681 | 0.466 | us | schematic (bias) |
| `integrator_pm` | at least 55 deg | 76.57 | 80.22 | 70.42 | deg | extracted core |
| `integrator_pm` | at least 55 deg | 82.31 | 85.84 | 76.68 | deg | schematic (note 2) |
| `core_pm` | at least 55 deg | 75.99 | 79.60 | 69.88 | deg | extracted core, `ramp_core.toml` |
| `ramp_linearity` | at most 1.2 mV | 0.080 | 0.064 | 0.148 | mV | extracted core |
| `ramp_linearity` | at most 1.2 mV | 0.109 | 0.120 | 0.094 | mV | schematic (note 2) |
| `pd_current` | at most 50 nA | 1.255 | 0.106 | 24.72 | nA | extracted core |
| `model_agreement` | at most 1 LSB | 0.231 | 0.250 | 0.348 | LSB | model against extracted core |
| `dnl` | at most 0.5 LSB (stretch) | 0.101 | 0.135 | 0.120 | LSB | model |
| `sndr` | at least 46 dB (stretch) | 48.21 | 48.40 | 48.08 | dB | model |
| `raw_offset` | reported | -12.19 | -12.30 | -11.33 | LSB | extracted core |
| `raw_gain_error` | reported | 10.34 | -8.55 | 37.56 | % | extracted core |
| `core_area` | reported | 20,101 |  |  | um2 | drawn layout |
| `logic_bench` | 0 failures | 0 |  |  |  | RTL and model in Icarus |
| `logic_reset` | 0 unknown outputs | 0 |  |  |  | RTL and model in Icarus |
| `flow_setup_slack` | at least 0 ns | 14.54 |  |  | ns | routed controller, the flow's slow and fast corners, 5 % derate |
| `flow_hold_slack` | at least 0 ns | 0.126 |  |  | ns | routed controller, the flow's slow and fast corners, 5 % derate |
| `flow_violations` | 0 | 0 |  |  |  | routed controller |
| `flow_registered_controls` | 0 (project row) | 0 |  |  |  | routed controller |
| `pd_current_split_supply` | at most 50 nA (project row) | 1.324 | 0.107 | 28.50 | nA | extracted core |
| `trim_window` | 2.56 to 2.70 mV (project row) | 2.586 | 2.607 | 2.588 | mV | extracted core |
| `count_drift` | -4 to 4 % (project row) | 0.050 | 0.484 | 2.246 | % | extracted core |
| `vref_current` | at most 3 uA (project row) | 2.282 | 2.087 | 2.509 | uA | schematic (bias) |
| `vrs_settle` | at most 0.234 mV (project row) | 0.262 | 0.414 | 0.347 | mV | extracted core, **missed** |
| `trip_086` | at most count 250 (project row) | 246 | 244 | 240 |  | extracted core |
| `trip_086_mismatch` | at most count 250, 3 samples at tt (project row) | worst 249 (243, 241, 249) |  |  |  | extracted core |
| `dac_loop_overshoot` | at most 15 % (project row) | 0 | 0 | 0.005 | % | extracted core |
| `dac_loop_settle` | at most 1000 ns (project row) | 178 | 335 | 253 | ns | extracted core |
| `bias_loop_overshoot` | at most 15 % (project row) | 0 | 0 | 0 | % | schematic (bias) |
| `bias_loop_settle` | at most 1000 ns (project row) | 340 | 411 | 280 | ns | schematic (bias) |

1. `HIPRAMP_INPUTS=0.86 signoff sim signoff/hipramp.toml adc --schematic --corner tt,slow_cold,fast_hot --samples 0
   -j 3` on commit 10339e4: the 0.86 V conversion alone, which gives the largest code and so the longest wake-up,
   with the ramp core from its schematic. The same run gave `model_agreement` 0.270, 0.028 and 0.417 LSB for that
   input.
2. `signoff sim signoff/hipramp.toml loop --schematic --corner tt,slow_cold,fast_hot --samples 0 -j 2`, and the same
   with `ramp`, on commit 4301931. The blocks of these decks have not changed since.

The planted faults are caught in the same run (the sign-off's `faults` check, 3 of 3 in `hipramp.toml` and 1 of
1 in `ramp_core.toml`): `tests/faults/vrs_divider_width.patch` (the upper `vrs` divider segments at twice their
width, which moves the model's ramp start and is caught by `vref_current`), `comparator_no_foot.patch` (the
comparator's tail foot switch left out, caught by `pd_current` at fast_hot), `capture_every_trip.patch` (the
code capture not gated by the trip flag, caught by `logic_bench` with 26 failures) and
`layout_dummy_on_vg.patch` (caught by LVS).

The integrator op-amp has a folded-cascode first stage: its PMOS pair folds into NMOS sinks with fixed gates,
NMOS cascodes carry the signal up to a PMOS mirror, and a PMOS common-source stage drives the output. The earlier
mirror load, whose gates sat on its own drain, left its cascodes in triode at fast_hot (vds 0.07 V against a vdss
of 0.17 V). Every amplifying device of the folded op-amp keeps at least 86.7 mV of vds - vdss at every corner and
ramp level on the extracted core (`opamp_saturation`, a project row, least at fast_hot), with 69.1 dB of gain
there on the schematic sizing bench and 24.2 uA at tt. The table above comes from the run before this change, and
the design failures give the cause, the change and the figures measured since.

`vrs_settle` is missed and stands in `signoff/pending` as out of reach after three recorded attempts: the
integrator in reset has not finished settling the ramp-gate step when the count starts two clocks later, and `vrs`
follows the op-amp pair's tail (see the design failures). Its worst, 0.414 mV at slow_cold, is the second 0.75 V
conversion, which on the fixed frame follows a ramp that ran its whole count. The `adc` bench converts 0.25, 0.85,
0.35, 0.55, 0.75 and 0.86 V, each from power-down, the 0.75 V run with a second conversion, and trims once at
27 C and 1.2 V. The 0.86 V run gives `trip_086` and is not in the code errors. In the same run:

| Corner | Trim | 0.25 V | 0.35 V | 0.55 V | 0.75 V (second) | 0.85 V | 0.86 V | Active power |
|---|---|---|---|---|---|---|---|---|
| tt | 20 | 11 | 49 | 126 | 204 (204) | 242 | 246 | 65.8 uW |
| slow_cold | 28 | 11 | 49 | 125 | 202 (202) | 240 | 244 | 44.7 uW |
| fast_hot | 13 | 10 | 48 | 123 | 199 (199) | 236 | 240 | 94.3 uW |
| tt sample 1 | 21 | 10 | 48 | 125 | 201 (201) | 239 | 243 | 63.3 uW |
| tt sample 2 | 19 | 11 | 49 | 124 | 200 (200) | 238 | 241 | 70.6 uW |
| tt sample 3 | 20 | 11 | 50 | 128 | 206 (206) | 245 | 249 | 66.3 uW |

The whole of `.ci/run` took 819 s on 8 cores, and its benches 5,295 core-seconds (88 core-minutes), fault reruns
included. The `adc` bench took 4,608 core-seconds for its six corners and samples, 0.315 s a simulated clock, with
its longest corner at 633 s, 35 % of its 30-minute time-out. The `flow` bench took 137 s (23 % of its 10 minutes)
and the `logic` bench 2 s. One full-length first conversion on the extracted core (0.86 V, 356 clocks with the
stop margin) took 109 to 120 CPU-s in that run (the time table's "one conversion"), against an aim of 60 s, and
stands in `signoff/pending`.

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then every unmet row stands in `signoff/pending` with
its best figure and reason.

## Model, logic and flow

The real-number model (`model/hipramp_model.sv`) describes the analog top as equations: the bottom-plate sample
with the top plate at `vref`, the ramp from `vrs` with its count size, start delay and parabolic bow, and a
comparator with a threshold, a preamp lag, a latch delay and input-referred noise. The `adc` bench characterises
it at every corner and sample from three decks on the analog top (the ramp deck, the latch deck and the preamp's
`.ac` and `.noise`), runs it with the controller RTL in Icarus, and compares its trip level, as a fractional code
that includes the threshold, the lag and the capture clock, with the instant the transistor circuit's top plate
crosses the same threshold (`model_agreement`). The comparator noise is an estimate from `.noise`, because ngspice
has no periodic noise analysis, and enters only the model's code-density (DNL) and 985 Hz sine (SNDR) records.
The model's measurements are in `model/measure.tcl`, with tests.

The `logic` bench runs the controller around the model in Icarus (`tb/hipramp_logic_tb.sv`): every code against
the model's expected code, one `valid` a conversion, `pd` and `rst_n` in mid-conversion, `pd` with the clock
stopped, the first code after a long sleep, a stale comparator decision before the clear, codes 0 and 255, and
six repeated frames with widely different codes whose sampling instants lie exactly 285 clocks apart. It counts
every unknown output bit at every clock from reset. The `flow` bench runs the kit's stock OpenROAD flow on the
controller to a routed layout at the slow and fast cell corners with a 5 % derate, and walks the routed netlist
to show that every analog control comes from a flip-flop through buffers only. Its DRC runs the flow's own deck
(`sg13g2_minimal`) without the density rules, which apply to a whole chip after fill.

## Layout

![ramp core layout](doc/ramp_core_layout.png)

`layout/ramp_core.tcl` draws the ramp core in Magic from the kit's device generators (`make layout` builds
`build/layout/ramp_core.gds`, and `make png` this plot). The op-amp's input pair is a common-centroid quad (A B B A)
with dummies. The DAC's 149 live units (0.5/1 um finger pairs: the reference stack's 70, the base's 16 and the
trim legs' 63) lie in one interleaved array, with every trim leg and the stack centred on the middle unit, and a
ring of dummies around it. `Cr` is four 18.15 um `cap_cmim` units, the Miller capacitors are `cap_cmim` and the
resistors `rppd`. The core measures 143.8 x 145.0 um (20,845 um2) and shows zero DRC errors and an LVS match in
`signoff run signoff/ramp_core.toml`. `make rules` measures the specification's two layout rules on the built core:
every N+ area lies within 3.64 um of a substrate tie (LU.b, at most 20 um), and no wide line on Metal1 to Metal5 or
TopMetal2 breaks its spacing rule. `tests/faults/layout_dummy_on_vg.patch` is a planted layout slip (the dummy
units' drains on the virtual ground) that LVS must catch.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE `d_cosim` and its Icarus Verilog bridge
(`ivlng`), Icarus Verilog 13, Magic, the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, Yosys and KLayout,
a Python with KLayout's module in `$PYTHON_EXE`, Tcl 8.6 with tcllib, GNU make and `signoff`, the project's
sign-off command. The datasheet's plots also need gnuplot (Debian package `gnuplot-nox`), which CI does not use.
`.ci/run` installs the Debian packages that it uses and fails with a clear message when one of the others is
missing.

Convert 0.55 V once at the typical corner, after the trim search and with the model characterised:

    make sim

Run the Tcl tests (the sizing driver, the conversion and model measurements, the logic and flow benches' readers,
the layout rule script, the configuration reader and the netlist merge):

    make test

`make signoff` runs the whole sign-off, `make size` sizes the integrator op-amp over the three corners, `make
logic` runs the logic bench in Icarus, and `make plots RUN=<adc run folder>` redraws the datasheet's plots from a
sign-off run. CI runs `.ci/run`, which builds the controller and the drawn core, measures the layout rules, runs
`signoff run` on every configuration in `signoff/`, prints the time of each bench, runs the tests, and ends with
the verdicts and the test totals.

## Conversion

When `pd` falls, the controller releases the analog power-down two clock edges later and holds the integrator
in reset for 80 clocks while the input is sampled and the bias starts. It then opens the top switch, opens the
input switch and closes the ramp switch, and keeps the integrator in reset 13 more clocks while the virtual
ground and `vrs` settle from the ramp switch's charge. It then releases the comparator's output latch, and
releases the integrator a clock later. The ramp rises from `vrs` (0.224 V), and the count of the first trip after the clear is the code.
A trip at the first decision gives code 0, and no trip by count 255 gives code 255. The first code and `valid`
arrive 100 + code clock edges after `pd` falls, at most 355 clocks (7.10 us). While `pd` stays low the controller
repeats on a fixed frame of 297 clocks (5.94 us, 168.4 kS/s): 24 clocks of sampling, the 16 transition clocks,
the whole count and one more clock. The code is taken at the first trip, and the frame then waits out the count,
so the sampling instants are evenly spaced whatever the codes. Every analog control leaves the controller from a
flip-flop, so no control glitches between phases.

Raising `pd` or pulling `rst_n` low powers the analog down at once, even with the clock stopped, and ends a
conversion without `valid`.

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | analog, 1.08 to 1.32 V |
| `vddd`, `vssd` | supply | controller, the same voltage as `vdda` within 50 mV |
| `vin` | analog in | 0.25 to 0.85 V |
| `vref` | analog in | 0.70 V reference, top-plate and comparator common mode |
| `clk` | in | 50 MHz |
| `rst_n` | in | asynchronous reset, low active |
| `pd` | in | power-down, high active |
| `trim[5:0]` | static in | ramp current `(16 + trim)` units |
| `code[7:0]` | out | result |
| `valid` | out | one-clock strobe with a new code |

The trim code is chosen at test as the first code whose count size is at least 2.56 mV at 27 C and 1.2 V, and
then held. The conversion bench does the same for each process corner and mismatch sample, and converts at the
corner's own temperature and supply with that code. Codes are judged after a two-point calibration at 0.25 and
0.85 V, on the same corner and sample, and one LSB is 0.6 V/256 (2.34 mV).

## Repository

| Folder | Content |
|---|---|
| `spice/` | one block a file: `bias`, `sampler`, `opamp`, `ramp_core`, `comparator`, and the analog top `hipramp` |
| `rtl/` | the controller |
| `model/` | the real-number model of the analog top (`hipramp_model.sv`) and its measurements (`measure.tcl`: trip levels, ramp fit, DNL, SNDR, spectrum) |
| `tb/` | the logic bench around the model (`hipramp_logic_tb.sv`) and the model's conversion bench (`hipramp_model_bench.sv`) |
| `benches/` | sign-off benches (`adc.tcl` with `adc_model.tcl`, `logic.tcl`, `flow.tcl`, `ramp.sp`, `loop.sp`, `bias.sp`, `pd.sp`, `dac_step.sp`, `bias_step.sp`), the corner crossings (`crossings.tcl`) and block benches in `blocks/` |
| `flow/` | the controller's configuration for the kit's OpenROAD flow, its constraints and the netlist walk |
| `layout/` | the ramp core's Magic scripts (`ramp_core.tcl`, `opamp.tcl`, `ramp_dac.tcl`, `wiring.tcl`) and the layout rule script `rules.py` |
| `tools/` | the extracted netlist's parallel merge, the configuration reader, the CI bench time table and the layout plot |
| `sizing/` | the worst-corner sizing driver of the op-amp |
| `signoff/` | the configurations (`hipramp.toml`, `ramp_core.toml`), the locked limits copies and `pending` |
| `tests/` | Tcl tests, with `cases/` (own inputs), `fixtures/` (figures typed from references) and `faults/` (planted faults) |
| `doc/` | datasheet and its plots (`plots/`), design review table, design failures, attempt records, corner crossings, sizing record, layout plot |
