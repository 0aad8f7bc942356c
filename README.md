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

The controller runs on its own switched rail. While `pd` is high, a PMOS header inside the macro turns that rail
off and a clamp holds it at 0 V, the analog takes its power-down from `pd` itself, and `code` is kept by holds on
the unswitched `vddd`, so the whole macro sleeps at nanoamps. When `pd` falls, a rail-good preset made of
leakage-limited gates holds the controller in its sleep state until the rail is up, and the controller releases
the analog on the second clock edge after that. `vssd` and `vssa` are two pins of one net, joined at one strap.

The ramp DAC is a set of NMOS legs in weak inversion at the integrator's virtual ground (`vrs`, 0.224 V). Its
reference stack sinks `ib_dac`, a copy of the resistor current `vrs/R`, and an amplifier holds that stack's drain at
`vrs` as well, so the legs and the stack see the same drain voltage. A leg whose trim bit is 0 has its bottom
node tied to the virtual ground, so its inner nodes never charge from the virtual ground during a ramp. With the
trim code held from 27 C and 1.2 V, the count size at slow_cold and fast_hot then stays within 2.3 % of its value
at 27 C and 1.2 V (`count_drift` below).

## Results

The four analog blocks (the bias, the sampler, the ramp core and the comparator) are drawn, and every row of
`signoff/hipramp.toml` runs on their extracted netlists: Magic's extraction with wiring capacitance (no wire
resistance), through `signoff extract`, with the unit fingers merged into the schematic's devices by
`tools/merge_extracted.tcl` (`make extract`). Only the analog top's six wire estimates between the blocks remain
estimates, because the top is not drawn yet. The macro's power-down gate, supply switch, rail-good preset and
output holds are schematics. The macro rows (`macro_sleep_current`, `sleep_holds`, `vddd_off_current`,
`wake_sequence`, `rail_droop`) run on the macro netlist, with the controller as its routed gate netlist. Each drawn
block also has a configuration of its own, whose row runs on Magic's netlist of the block as extracted: `core_pm`
in `signoff/ramp_core.toml`, `bias_startup` in `bias.toml`, `input_settling` in `sampler.toml` and
`decision_0p2mv` in `comparator.toml`. The model rows come from the real-number model with the parameters that
the `adc` bench characterises at the same corner. Every figure below comes from `.ci/run` on a clean clone of
commit 820222c (`signoff run` on `signoff/hipramp.toml`, `ramp_core.toml`, `bias.toml`, `sampler.toml` and
`comparator.toml`, each SIGNOFF PASS), which differs from the commit that carries this table only in the
documentation, `signoff/pending`, a comment of `benches/pd.sp` and the KLU solver of the `sleep` and `loop` decks,
which gives the same figures to the digits shown. The datasheet
(`doc/datasheet.md`) gives the same figures with the model's parameters and plots.

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| `codes_typical` | at most 1 LSB, tt | 0.368 |  |  | LSB | extracted blocks |
| `codes_corners` | at most 2 LSB | 0.368 | 0.932 | 0.564 | LSB | extracted blocks |
| `codes_mismatch` | at most 2 LSB, 3 samples at tt | worst 0.559 (0.554, 0.554, 0.559) |  |  | LSB | extracted blocks |
| `wakeup` | at most 8 us | 6.852 | 6.792 | 6.732 | us | extracted blocks |
| `active_power` | at most 120 uW, tt | 66.18 |  |  | uW | extracted blocks |
| `bias_startup` | at most 1 us | 0.603 | 0.777 | 0.499 | us | extracted blocks |
| `bias_startup` in `bias.toml` | at most 1 us | 0.602 | 0.782 | 0.500 | us | extracted bias alone |
| `integrator_pm` | at least 55 deg | 76.05 | 83.98 | 65.51 | deg | extracted blocks |
| `core_pm` | at least 55 deg | 75.16 | 83.05 | 64.75 | deg | extracted core alone, `ramp_core.toml` |
| `ramp_linearity` | at most 1.2 mV | 0.093 | 0.073 | 0.168 | mV | extracted blocks |
| `pd_current` | at most 50 nA | 1.147 | 0.128 | 25.36 | nA | extracted blocks |
| `model_agreement` | at most 1 LSB | 0.409 | 0.395 | 0.508 | LSB | model against extracted blocks |
| `dnl` | at most 0.5 LSB (stretch) | 0.117 | 0.102 | 0.137 | LSB | model |
| `sndr` | at least 46 dB (stretch) | 48.58 | 48.29 | 48.22 | dB | model |
| `raw_offset` | reported | -12.14 | -12.30 | -11.28 | LSB | extracted blocks |
| `raw_gain_error` | reported | 10.36 | -8.54 | 37.71 | % | extracted blocks |
| `core_area` | reported | 20,845 |  |  | um2 | drawn layout |
| `logic_bench` | 0 failures | 0 |  |  |  | RTL and model in Icarus |
| `logic_reset` | 0 unknown outputs | 0 |  |  |  | RTL and model in Icarus |
| `flow_setup_slack` | at least 0 ns | 14.43 |  |  | ns | routed controller, the flow's slow and fast corners, 5 % derate |
| `flow_hold_slack` | at least 0 ns | 0.136 |  |  | ns | routed controller, the flow's slow and fast corners, 5 % derate |
| `flow_violations` | 0 | 0 |  |  |  | routed controller |
| `flow_registered_controls` | 0 (project row) | 0 |  |  |  | routed controller |
| `pd_current_split_supply` | at most 50 nA (project row) | 1.239 | 1.100 | 29.06 | nA | extracted blocks |
| `trim_window` | 2.56 to 2.70 mV (project row) | 2.587 | 2.607 | 2.589 | mV | extracted blocks |
| `count_drift` | -4 to 4 % (project row) | 0.035 | 0.478 | 2.313 | % | extracted blocks |
| `vref_current` | at most 3 uA (project row) | 2.282 | 2.087 | 2.509 | uA | extracted blocks |
| `vrs_settle` | at most 0.234 mV (project row) | 0.028 | 0.073 | 0.034 | mV | extracted blocks |
| `vrs_settle_086` | at most 0.234 mV (project row) | 0.005 | 0.073 | 0.005 | mV | extracted blocks |
| `trip_086` | at most count 250 (project row) | 247 | 244 | 241 |  | extracted blocks |
| `trip_086_mismatch` | at most count 250, 3 samples at tt (project row) | worst 246 (245, 246, 242) |  |  |  | extracted blocks |
| `wakeup_086` | at most 8 us (project row) | 6.932 | 6.872 | 6.812 | us | extracted blocks |
| `opamp_saturation` | at least 50 mV (project row) | 127.8 | 114.7 | 86.64 | mV | extracted blocks |
| `dac_loop_overshoot` | at most 15 % (project row) | 0.95 | 0 | 0.24 | % | extracted blocks |
| `dac_loop_settle` | at most 1000 ns (project row) | 176 | 333 | 250 | ns | extracted blocks |
| `bias_loop_overshoot` | at most 15 % (project row) | 0 | 0 | 0 | % | extracted blocks |
| `bias_loop_settle` | at most 1000 ns (project row) | 356 | 428 | 295 | ns | extracted blocks |
| `macro_sleep_current` | at most 50 nA (project row) | 2.237 | 0.329 | 43.80 | nA | macro netlist |
| `sleep_holds` | at least 1 (project row) | 1 | 1 | 1 |  | macro netlist |
| `vddd_off_current` | at most 50 nA (project row) | 1.290 | 0.143 | 27.22 | nA | macro netlist |
| `wake_sequence` | 0 failed checks (project row) | 0 | 0 | 0 |  | macro netlist |
| `rail_droop` | at most 5 % (project row) | 3.355 | 3.257 | 3.612 | % | macro netlist |
| `input_settling` | at most 0.234 mV (project row, `sampler.toml`) | 0.0001 | 0.0000 | 0.0006 | mV | extracted sampler alone |
| `decision_0p2mv` | at most 8 ns (project row, `comparator.toml`) | 2.401 | 5.977 | 1.700 | ns | extracted comparator alone |

`pd_current` is the analog top's current from `vdda` over 25 clock periods, 0.505 to 1.005 us after the start of
the `pd` deck: the charge through its 10 kOhm sense resistor less the charge put into the 10 pF behind it.

The planted faults are caught in the same run (the sign-off's `faults` check, 4 of 4 in `hipramp.toml` and 1 of
1 in `ramp_core.toml`): `tests/faults/vrs_divider_width.patch` (the upper `vrs` divider segments at twice their
width, which moves the model's ramp start and is caught by `vref_current`), `comparator_no_foot.patch` (the
comparator's tail foot switch left out, caught by `pd_current` at fast_hot), `capture_every_trip.patch` (the
code capture not gated by the trip flag, caught by `logic_bench`), `pd_gate_controller_only.patch` (the analog's
power-down gate taking `pd_a` alone, caught by `vddd_off_current`) and `layout_dummy_on_vg.patch` (caught by LVS).
Because the bias and the comparator run as their extractions, their two faults rebuild the layouts and the
extraction (`make extract`): each layout script draws its block from the patched netlist, and the comparator's
fault takes the foot switch out of the layout script's table as well.

The macro rows run on `spice/hipramp_macro.spice`: the analog top with the four extracted blocks, the power-down
gate, the supply switch, the rail-good preset, the output holds and the controller's routed gate netlist as calls
of the kit's cells (`make gates`). The `sleep` bench holds code 0 with `pd` high and the clock stopped, then takes
`vddd` away. The `wake` bench releases `pd` from the simulator's own operating point and from two register states
forced by `.ic` at half of the switched rail (COUNT at count 200, and SAMPLE with a wait count of 3, both with
`pd_sync` at 00), and runs a count from 126 to 129 for the rail's droop. At fast_hot the macro's sleep current
splits into 26.87 nA of analog (ramp core 14.39, comparator 4.79, sampler 4.47, bias 3.23), 9.14 nA of supply
switch, 6.44 nA of holds, 1.05 nA of rail-good preset and 0.36 nA of power-down gate, 43.87 nA in all
(`tclsh benches/blocks/run.tcl sleep_split fast_hot` on the tree of dfea039, extracted blocks, each block on its
own supply source).

The integrator op-amp has a folded-cascode first stage: its PMOS pair folds into NMOS sinks with fixed gates,
NMOS cascodes carry the signal up to a PMOS mirror, and a PMOS common-source stage drives the output. Every
amplifying device keeps at least 86.64 mV of vds - vdss at every corner and ramp level (`opamp_saturation`, the
`saturation` bench), with 73.6, 75.2 and 69.1 dB of gain at tt, slow_cold and fast_hot and 24.2 uA at tt on the
schematic sizing bench (`doc/sizing.md`). The integrator stays in reset for 14 clocks after the ramp switch
closes, so `vrs` has recovered from the ramp switch's kick when the count starts, and the first code comes at
most 355 clocks (7.10 us) after `pd` falls.

The drawn comparator keeps its threshold within 0.1 mV of `vref` at every corner (the `comparator` bench's
`offset_mv`: -0.092, -0.096 and -0.083 mV at tt, slow_cold and fast_hot) and decides 0.2 mV either side of that
threshold within 2.40, 5.98 and 1.70 ns. The sampler's bottom plate comes within 0.1 LSB of a 0.25 V input from
0.93 V in 13.7, 26.1 and 8.0 ns of its 480 ns of sampling. Against the run of 50a9a20, with the bias, the sampler and
the comparator as schematics, the code errors moved from 0.736, 0.559 and 0.755 LSB to 0.368, 0.932 and 0.564
LSB, the model's agreement from at most 0.281 to at most 0.508 LSB, and the active power at tt from 62.3 to
66.2 uW. From the drawn comparator the `adc` bench characterises the model's latch at 2.56 ns of delay and its
preamp at 10.8 ns of lag at tt (5.37 and 12.2 ns at slow_cold).

The `adc` bench converts 0.25, 0.85, 0.35, 0.55 and 0.75 V, each from power-down, the 0.75 V run with a second
conversion at the three corners, and trims once at 27 C and 1.2 V. The mismatch samples convert each input once.
The `window` bench repeats the trim search and converts 0.86 V from power-down for `trip_086` and `wakeup_086`;
it is not in the code errors. In the same run:

| Corner | Trim | 0.25 V | 0.35 V | 0.55 V | 0.75 V (second) | 0.85 V | 0.86 V | Active power |
|---|---|---|---|---|---|---|---|---|
| tt | 20 | 11 | 50 | 127 | 204 (204) | 243 | 247 | 66.2 uW |
| slow_cold | 28 | 11 | 50 | 126 | 202 (202) | 240 | 244 | 49.6 uW |
| fast_hot | 13 | 10 | 48 | 124 | 199 (199) | 237 | 241 | 89.6 uW |
| tt sample 1 | 21 | 10 | 49 | 126 | 203 | 241 | 245 | 65.2 uW |
| tt sample 2 | 20 | 11 | 50 | 127 | 204 | 242 | 246 | 64.9 uW |
| tt sample 3 | 20 | 9 | 47 | 124 | 200 | 238 | 242 | 64.1 uW |

The mismatch samples draw other device values than in earlier runs, because the drawn blocks have other devices.

The whole of `.ci/run` took 1,533 s on 8 cores and kept 5.4 cores busy on average (138.3 CPU-minutes), and its
benches, fault reruns included, took 8,584 core-seconds (143.1 core-minutes) against the 150 core-minute budget.
CI ran `signoff/hipramp.toml` with four bench runs at a time and two ngspice a conversion and wake-up run (1,395
s), and the four block configurations one after another beside it (501 s). That machine ran the conversions at
0.496 s a simulated clock. The `adc` bench took 4,496 core-seconds for its six corners and samples, with its
longest run at 512 s (28 % of its 30-minute time-out), the `window` bench 1,246 core-seconds (longest run 223 s,
19 % of 20 minutes), the `wake` bench 1,049 core-seconds (longest run 192 s, 16 % of 20 minutes) and the ramp
core's `loop` bench in its own configuration 408 core-seconds (longest run 174 s, 29 % of 10 minutes, the highest
share of a time-out in the run). The `pd` bench took 148 core-seconds and its rerun for the planted
`comparator_no_foot` fault 141 (longest run 58 s, 10 % of 10 minutes); the `sleep` bench took 120 and its rerun
for `pd_gate_controller_only` 186 (longest run 78 s, 13 %). A core-second of a deck bench is a second of its run's
wall-clock span, so a loaded machine counts those benches high. One full-length first conversion (0.86 V, 357
clocks) took up to 208 CPU-s against an aim of 60 s, which stands in `signoff/pending`. The clean clones of 94675d9
and e43db74, with the same conversions, took 146.8 and 167.3 core-minutes, with the conversions at 0.528 and 0.634 s
a simulated clock, so the budget stands in `signoff/pending` too (`ci_core_minutes`).

Only `SIGNOFF PASS` from `signoff run` is signed off. Every unmet row and every part not built yet stands in
`signoff/pending` with its best figure and reason.

## Model, logic and flow

The real-number model (`model/hipramp_model.sv`) describes the analog top as equations: the bottom-plate sample
with the top plate at `vref`, the ramp from `vrs` with its count size, start delay and parabolic bow, and a
comparator with a threshold, a preamp lag, a latch delay and input-referred noise. The `adc` bench characterises
it at every corner from three decks on the analog top (the ramp deck, the latch deck and the preamp's
`.ac` and `.noise`), runs it with the controller RTL in Icarus, and compares its trip level, as a fractional code
that includes the threshold, the lag and the capture clock, with the instant the transistor circuit's top plate
crosses the same threshold (`model_agreement`, interpolated between the top plate's crossings of -0.5 and
+0.5 mV). The comparator noise is an estimate from `.noise`, because ngspice
has no periodic noise analysis, and enters only the model's code-density (DNL) and 1.03 kHz sine (SNDR) records.
The model's measurements are in `model/measure.tcl`, with tests.

The `logic` bench runs the controller around the model in Icarus (`tb/hipramp_logic_tb.sv`): every code against
the model's expected code, one `valid` a conversion, `pd` and `rst_n` in mid-conversion, `pd` with the clock
stopped, the first code after a long sleep, a stale comparator decision before the clear, codes 0 and 255, and
six repeated frames with widely different codes whose sampling instants lie exactly 297 clocks apart. It counts
every unknown output bit at every clock from reset. The `flow` bench runs the kit's stock OpenROAD flow on the
controller to a routed layout at the slow and fast cell corners with a 5 % derate, and walks the routed netlist
to show that every analog control comes from a flip-flop through buffers only. Its DRC runs the flow's own deck
(`sg13g2_minimal`) without the density rules, which apply to a whole chip after fill.

## Layout

![ramp core layout](doc/ramp_core_layout.png)

Every analog block is drawn in Magic from the kit's device generators by a script of its own in `layout/`, with the
row, track and bus helpers of `layout/wiring.tcl` and no general router. `make layout` builds each block's GDS in
`build/layout/`, `make extract` extracts each through `signoff extract` and merges its unit fingers, and `make png`
redraws the plots. Each script reads its device sizes from the block's SPICE file, keeps each matched group as a
small placement table, and checks the table in code before it draws, so a wrong table stops the build.

| Block | Script | Size | Matching checked in code |
|---|---|---|---|
| ramp core | `ramp_core.tcl`, `opamp.tcl`, `ramp_dac.tcl` | 143.8 x 145.0 um (20,845 um2) | op-amp input pair A B B A with dummies; 149 DAC units in one interleaved array, every trim leg and the stack centred on the middle unit, dummies around it |
| bias | `bias.tcl` | 73.6 x 69.7 um (5,126 um2) | beta multiplier pair X B B A B B X; mirror outputs in one row X V R C P O D X Q C R V X, a mirror image with `xp1` (P) facing `xp2` (Q) and `xpot` (O) facing an inner dummy; 22 `rppd` segments in one array X B T D T V T B D T V V T D B T V T D T B X, every string's centroid on the middle and the drawn divider ratio 0.32000 |
| sampler | `sampler.tcl` | 40.9 x 19.7 um (807 um2) | ramp switch fingers mirrored about the bottom plate's middle diffusion, NMOS and PMOS middles aligned; the top plate leaves east on TopMetal1 between `vssa` shields, crossed by no other net |
| comparator | `comparator.tcl` | 39.5 x 66.8 um (2,636 um2) | preamp pair as dummy A A B B B B A A dummy; loads, latch pairs and precharge devices mirrored about one axis, with the latch tail split to both ends; each pair on two neighbouring tracks between shields |

The ramp core's op-amp input pair is a common-centroid quad (A B B A) with dummies. The DAC's 149 live units
(0.5/1 um finger pairs: the reference stack's 70, the base's 16 and the trim legs' 63) lie in one interleaved
array with a ring of dummies. `Cr` is four 18.15 um `cap_cmim` units, the Miller capacitors are `cap_cmim` and
the resistors `rppd`. The bias's beta-multiplier resistor is drawn as four 32.5 um segments so that it can be
interleaved with the `vrs/R` string and the divider. In the sampler, `Cs` lies with its top plate towards the
comparator and the top switch beside it, its `vref` side at the `vref` port. In the comparator, `inp` and `inn`
enter on the west edge, facing the sampler, and the clock gate, the output latch and `clk` sit at the east end.

Each block shows zero DRC errors in the kit's KLayout deck and an LVS match in its own configuration
(`signoff/ramp_core.toml`, `bias.toml`, `sampler.toml`, `comparator.toml`), and `make rules` measures the
specification's two layout rules on each: every N+ area within 20 um of a substrate tie (LU.b) and no wide line on
Metal1 to Metal5 or TopMetal2 closer to another than its rule allows. `tests/faults/layout_dummy_on_vg.patch` is a
planted layout slip (the DAC's dummy units' drains on the virtual ground) that LVS must catch.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE `d_cosim` and its Icarus Verilog bridge
(`ivlng`), Icarus Verilog 13, Magic, the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, Yosys and KLayout,
a Python with KLayout's module in `$PYTHON_EXE`, Tcl 8.6 with tcllib, GNU make and `signoff`, the project's
sign-off command. The datasheet's plots also need gnuplot (Debian package `gnuplot-nox`), which CI does not use.
`.ci/run` installs the Debian packages that it uses and fails with a clear message when one of the others is
missing.

Convert 0.55 V once at the typical corner, after the trim search and with the model characterised:

    make sim

`signoff sim` prints every figure of the run and the rows that it judges, and `tools/sim.tcl` then ends with a few
lines: the code and trim code, the wake-up time and active power, the count size and its drift, the settling of
`vrs`, and the model's agreement with the circuit, DNL and SNDR. The code error and the raw offset need
conversions of both 0.25 and 0.85 V, so `signoff sim` lists those rows as not measured. `make sim` exits with
status 0 once the conversion has given every figure, and fails when the run failed or a figure is missing.

Run the Tcl tests (the sizing driver, the conversion and model measurements, the logic and flow benches' readers,
the layout rule script and the layout scripts' schematic reader, the configuration reader, the netlist merge, the
gate netlist conversion, CI's time table and configuration order, and `make sim`'s summary):

    make test

`make gates` runs the kit's OpenROAD flow on the controller and converts its final netlist into
`build/ctrl/hipramp_ctrl_gates.spice`, the calls of the kit's cells that the macro netlist uses (`make all` does
this too). `make layout-comparator` (or any other block's name) redraws one block. `make signoff` runs the whole
sign-off, one configuration after another, `make size` sizes the integrator op-amp over the three corners, `make
logic` runs the logic bench in Icarus, and `make plots RUN=<adc run folder>` redraws the datasheet's plots from a
sign-off run.

CI runs `.ci/run`. It builds the controller and the drawn blocks, measures the layout rules, and runs `signoff run`
on every configuration in `signoff/`, packed onto the machine's cores (`nproc`): the configuration with the most
bench minutes (`hipramp.toml`) with half of the cores as bench runs at once and two ngspice for each conversion and
wake-up run (`-D workers=2`, one on a machine of fewer than four cores), and the block configurations one after
another beside it, one run at a time. It then runs the tests, prints the time table (every bench and fault rerun
with its longest run against 40 % of its time-out, each configuration's time, the benches' core-minutes against
the 150 core-minute budget, and the cores that the run kept busy) and ends with the verdicts and the test totals.

## Conversion

When `pd` falls, the controller's switched rail comes up and the rail-good preset releases the controller 23 to 31 ns
later. The controller releases the analog power-down two clock edges after that and holds the integrator
in reset for 80 clocks while the input is sampled and the bias starts. It then opens the top switch, opens the
input switch and closes the ramp switch, and keeps the integrator in reset 13 more clocks while the virtual
ground and `vrs` settle from the ramp switch's charge. It then releases the comparator's output latch, and
releases the integrator a clock later. The ramp rises from `vrs` (0.224 V), and the count of the first trip after the clear is the code.
A trip at the first decision gives code 0, and no trip by count 255 gives code 255. The first code and `valid`
arrive 100 + code clock edges after the controller's release, at most 355 clocks (7.10 us), so within 357 clocks
(7.14 us) of `pd` falling. While `pd` stays low the controller
repeats on a fixed frame of 297 clocks (5.94 us, 168.4 kS/s): 24 clocks of sampling, the 16 transition clocks,
the whole count and one more clock. The code is taken at the first trip, and the frame then waits out the count,
so the sampling instants are evenly spaced whatever the codes. Every analog control leaves the controller from a
flip-flop, so no control glitches between phases.

Raising `pd` or pulling `rst_n` low powers the analog down at once, even with the clock stopped, and ends a
conversion without `valid`. While `pd` is high, `valid` is low and `code` keeps the last code that `valid` marked.
Pulling `rst_n` low clears `code` to 0.

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | analog, 1.08 to 1.32 V |
| `vddd`, `vssd` | supply | controller, the same voltage as `vdda` within 50 mV; `vssd` is joined to `vssa` at one strap inside the macro |
| `vin` | analog in | 0.25 to 0.85 V |
| `vref` | analog in | 0.70 V reference, top-plate and comparator common mode |
| `clk` | in | 50 MHz |
| `rst_n` | in | asynchronous reset, low active |
| `pd` | in | power-down, high active |
| `trim[5:0]` | static in | ramp current `(16 + trim)` units |
| `code[7:0]` | out | result, held through power-down |
| `valid` | out | one-clock strobe with a new code, low in power-down |

`code[7:0]` and `valid` are sized for a load of about 20 fF each. `code` changes just after `valid` rises, so read
both on the rising edge of `clk` that follows.

The trim code is chosen at test as the first code whose count size is at least 2.56 mV at 27 C and 1.2 V, and
then held. The conversion bench does the same for each process corner and mismatch sample, and converts at the
corner's own temperature and supply with that code. Codes are judged after a two-point calibration at 0.25 and
0.85 V, on the same corner and sample, and one LSB is 0.6 V/256 (2.34 mV).

## Repository

| Folder | Content |
|---|---|
| `spice/` | one block a file: `bias`, `sampler`, `opamp`, `ramp_core`, `comparator`, the analog top `hipramp`, the macro's always-on blocks `pd_gate`, `rail_switch`, `rail_good` and `output_hold`, and the macro netlist `hipramp_macro` |
| `rtl/` | the controller |
| `model/` | the real-number model of the analog top (`hipramp_model.sv`) and its measurements (`measure.tcl`: trip levels, ramp fit, DNL, SNDR, spectrum) |
| `tb/` | the logic bench around the model (`hipramp_logic_tb.sv`) and the model's conversion bench (`hipramp_model_bench.sv`) |
| `benches/` | sign-off benches (`adc.tcl` with `adc_model.tcl`, for the `adc` and `window` benches, `saturation.tcl`, `logic.tcl`, `flow.tcl`, `ramp.sp`, `loop.sp`, `bias.sp`, `pd.sp`, `dac_step.sp`, `bias_step.sp`, on the macro netlist `sleep.sp` and `wake.tcl`, and the blocks' own `comparator.sp` and `sampler.sp`), the corner crossings (`crossings.tcl`) and block benches in `blocks/` (among them `sleep_split.sp`, the macro's sleep current by block) |
| `flow/` | the controller's configuration for the kit's OpenROAD flow, its constraints and the netlist walk |
| `layout/` | the Magic scripts of the drawn blocks (`ramp_core.tcl` with `opamp.tcl` and `ramp_dac.tcl`, `bias.tcl`, `sampler.tcl`, `comparator.tcl`), their wiring helpers (`wiring.tcl`), the `rppd` marker fix (`extblock.py`) and the layout rule script `rules.py` |
| `tools/` | the extracted netlist's parallel merge, the controller's gate netlist in SPICE (`gate_spice.tcl`), the configuration reader, the command benches' deck pool (`decks.tcl`), CI's configuration order (`ci_plan.tcl`) and time table (`bench_times.tcl`), the layout plot and `make sim`'s summary (`sim.tcl`) |
| `sizing/` | the worst-corner sizing driver of the op-amp |
| `signoff/` | the configurations (`hipramp.toml` for the converter, and `ramp_core.toml`, `bias.toml`, `sampler.toml` and `comparator.toml` for the drawn blocks), the locked limits copies and `pending` |
| `tests/` | Tcl tests, with `cases/` (own inputs), `fixtures/` (figures typed from references) and `faults/` (planted faults) |
| `doc/` | datasheet and its plots (`plots/`), design review table, design failures, attempt records, corner crossings, sizing record, layout plot |
