# hipramp datasheet

hipramp is an 8-bit single-slope analog-to-digital converter, delivered as a hard macro on IHP SG13G2 for a
duty-cycled wearable biopotential and PPG sensor hub. It draws nanoamps while `pd` is high, at most 44.3 nA from
`vdda` and `vddd` at fast_hot with its controller's supply switched off and the clock stopped. When you release `pd`, it brings up the controller's
supply, starts its bias, samples `vin` and delivers its first valid code within 357 clocks (7.14 us at 50 MHz).
While `pd` stays low it converts again every 297 clocks (168.4 kS/s). It converts 0.25 to 0.85 V from supplies of
1.08 to 1.32 V over -10 to 80 C, with a 0.70 V reference and a 50 MHz clock that your system provides.

The input is sampled on the bottom plate of a MIM capacitor whose top plate is held at `vref`. An integrator ramp
then drives that bottom plate, so the comparator always decides with its input at `vref`, whatever the input level.
The number of clocks counted until the comparator trips is the code.

## Block diagram

```
 vin ──[ sampler ]── B ──┤├ Cs ── T ───────────── comparator ── cmp ──► controller ──► code[7:0], valid
        input switch      0.30 pF                 preamp, latch,          │
        top switch to vref                        output latch            │ pd_a, ramp_rst, phi_top,
        ramp switch ◄── ramp                      ▲ vref   ▲ clk          │ phi_in, phi_ramp, clr
                         │                                                │
                    ramp core: op-amp, Cr 2 pF, ramp DAC (trim[5:0]) ◄────┘
                    virtual ground held at vrs

 bias: beta multiplier on rppd with start-up, vrs/R ramp reference, vrs = 0.32 vref ──► ib_cmp, ib_ramp, ib_dac, vrs
```

| Block | Content | Simulated as |
|---|---|---|
| bias | Beta multiplier on `rppd` with a start-up branch, the ramp reference current `vrs/R` on `rppd`, and the `vrs` divider (0.32 of `vref`) with a 1.35 pF hold capacitor | extracted layout |
| sampler | Complementary transmission gates for the input, the top plate and the ramp, and `Cs` (0.30 pF `cap_cmim`) | extracted layout |
| ramp core | Two-stage Miller op-amp (common-centroid PMOS input pair folded into NMOS cascodes and a PMOS mirror, PMOS output stage), `Cr` (four `cap_cmim` units, about 2 pF), the reset switch, and an NMOS ramp DAC in weak inversion at the virtual ground, whose reference stack is held at `vrs` by its own amplifier | extracted layout |
| comparator | NMOS preamp at the `vref` common mode, regenerative latch clocked at 50 MHz, SR output latch with a clear input, and a clock gate | extracted layout |
| controller | SystemVerilog: `pd` synchroniser, hold-off counter, switch phases, 8-bit count and code capture | RTL in Icarus through `d_cosim` in the conversions, and the routed gate netlist of the kit's OpenROAD flow in the sleep and wake-up benches |
| power-down gate | On `vdda`: the analog's power-down is `pd`, or the rail term, or the controller's `pd_a` | schematic |
| supply switch | On `vddd`: a 40 um PMOS header (L 0.5 um) that switches the controller's rail `vddd_sw` off while `pd` is high, a clamp that holds the rail at 0 V in sleep, and 19.2 pF of MOS decoupling on the rail | schematic |
| rail-good preset | On `vddd`: a skewed inverter that senses the switched rail, and a release delay of 14 to 21 ns. Its output, `pd` or the rail not yet up, is the controller's `pd` input | schematic |
| output holds | On `vddd`: eight clocked-inverter latches that load `code` while `valid` passes or `rst_n` is low, and the gate that passes `valid` only while the rail is good | schematic |

Power-down devices gate every analog branch. Each control from the controller enters an analog block through that
block's own inverter on `vdda`. The controller's supply is switched off in power-down, so only the analog in
power-down, the supply switch, the preset and the holds draw current while the macro sleeps. The macro netlist
`spice/hipramp_macro.spice` joins these parts with the controller's gate netlist, which `make gates` converts from
the flow's final netlist into calls of the kit's cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | analog supply, 1.08 to 1.32 V |
| `vddd`, `vssd` | supply | controller supply, equal to `vdda` within 50 mV. `vssd` and `vssa` are two pins of one net, joined at one strap beside the analog ground, because the kit's cells and the analog tie one substrate. |
| `vin` | analog in | input, 0.25 to 0.85 V |
| `vref` | analog in | 0.70 V reference, the top-plate and comparator common mode |
| `clk` | in | 50 MHz clock |
| `rst_n` | in | asynchronous reset of the controller, active low |
| `pd` | in | power-down, active high |
| `trim[5:0]` | static in | ramp current of `(16 + trim)` units |
| `code[7:0]` | out | conversion result, held through power-down |
| `valid` | out | one-clock strobe that marks a new code, low in power-down |

`code[7:0]` and `valid` are sized for a load of about 20 fF each. `code` changes just after `valid` rises, so read
both on the rising edge of `clk` that follows.

## Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| `vdda` | 1.08 | 1.2 | 1.32 | V | |
| `vddd` to `vdda` | -50 | 0 | 50 | mV | A larger split lets the input inverters on `vdda` leak. |
| Temperature | -10 | 27 | 80 | C | |
| `vref` | | 0.70 | | V | driven through 100 Ohm in every testbench |
| Clock | | 50 | | MHz | 100 ps edges, through 50 Ohm in every testbench |
| `vin` | 0.25 | | 0.85 | V | from a 1 kOhm source in every testbench |
| `trim[5:0]` | 0 | 20 | 63 | | static, chosen at test |

## Timing

### Wake-up and first conversion

Clock edges below are counted from the first rising edge of `clk` after the controller leaves its preset, which
happens once the controller's switched supply is up (see Power-down and reset). Every analog control leaves the
controller from a flip-flop, so no control glitches between phases.

| Edge after the release | Event |
|---|---|
| 1 and 2 | `pd` synchroniser. The analog power-down (`pd_a`) is released at edge 2. |
| 3 to 82 | Hold-off of 80 clocks. The bias starts, the integrator is held in reset at `vrs`, and `Cs` tracks `vin`. |
| 83 | The top switch opens. This is the sampling instant. |
| 84 | The input switch opens. |
| 85 | The ramp switch joins the bottom plate to the ramp, with the comparator output latch still cleared. |
| 85 to 97 | The integrator stays in reset while `vg` and `vrs` settle from the ramp switch's charge. |
| 98 | The clear is released. |
| 99 | The integrator reset is released and the count starts at 0. |
| 100 + code | The code is captured and `valid` is high for one clock. |

The first code therefore arrives 100 + code clock edges after the controller's release, at most 355 clocks (7.10 us)
at code 255, and within 357 clocks (7.14 us) of `pd` falling, because the release takes at most 31 ns.
The 14 clocks between the ramp switch and the reset release are needed because the bottom plate's charge moves the
virtual ground by up to 60 mV when the ramp switch closes, and the op-amp's input pair carries that step onto
`vrs`, which its divider restores within 0.1 LSB only after about 250 ns.
A trip at the first decision gives code 0, and no trip by count 255 gives code 255.

![Wake-up and first conversion](wakeup.png)

The plot shows `pd`, the analog supply current (the current of `vdda`, averaged over each clock), the ramp and
`valid` for the 0.55 V conversion on the extracted blocks at tt. The supply current shows the bias starting in the
first half microsecond, the ramp settles at `vrs` during the hold-off, and code 127 arrives 4.53 us after `pd`
falls. The plot was made by `doc/plots/datasheet_plots.tcl wakeup` (`make plots`), which runs the 0.55 V
conversion deck of the run named under Results again in a scratch folder, in ngspice on one thread, and writes out
the vectors that the deck saves. That rerun gives the same code and `valid` time as the run.

### Repeated conversions

While `pd` stays low, the controller repeats a fixed frame of 297 clocks: one wrap clock, 24 clocks of sampling
with the integrator in reset, the 16 transition clocks and the 256-clock count. The sampling instants are
therefore exactly 297 clocks (5.94 us) apart, and the sample rate is 168.4 kS/s. The code is captured and `valid`
raised at the first trip, as in the first conversion, and the frame then waits out the rest of the count. `code`
holds its value until the next capture.

### Power-down and reset

Raising `pd` powers the analog down at once through the power-down gate, even with the clock stopped, and presets
the controller's synchroniser and sequencer through the rail term, so a conversion in progress ends without
`valid`. The header then switches the controller's supply off, and the clamp holds the switched rail at 0 V.
While `pd` is high, `valid` is low and `code` keeps the last code that `valid` marked, from the holds on the
unswitched `vddd`. Pulling `rst_n` low powers the analog down in the same way and clears the holds, so `code` reads
0. The analog also stays powered down when `vddd` is removed while `pd` is high, because the power-down gate takes
`pd` itself.

The release of `pd` waits for the controller's supply. The header turns on within 3 ns and charges the switched
rail with its decoupling to 95 % of `vddd` in about 20 ns, drawing up to 1.3 mA from `vddd` at slow_cold (the
`wake` bench's power-up deck at slow_cold from the run named under Results, run again with the current of `vddd`
saved). The rail-good preset releases the controller once the rail has come up and its delay has passed, and the controller releases the analog power-down
on the second clock edge after that, as the table above counts. The `wake` bench checks this sequence on the macro
netlist at every corner, from the simulator's own operating point and from two register states forced at half of
the rail: the sequencer in COUNT at count 200, and SAMPLE with a wait count of 3, each with `pd_sync` at 00, which
would release `pd_a` at once without the preset. In each run the analog stays powered down until `pd_a` falls, `pd_a` falls on the second edge after the rail is good with
the rail above 95 % of `vddd`, the sequencer is in SAMPLE on the next edge, every analog control stays at its
sleep level from the rail-good instant, and `valid` and `code` do not move. A scratch copy of the COUNT run at tt
with the rail term left out of the preset has no rail-good instant, and its `pd_a` and the analog's power-down
never fall where the checks expect them, so the bench counts those checks as failed.

Hold `pd` high, or `rst_n` low, while the supplies come up, because the rail-good preset holds the controller only
when `pd` is released.

In power-down every gate of the drawn blocks sits at a rail or at a driven level, and the nodes between rails
drive no gate. An operating point of the `pd` deck at fast_hot on the extracted blocks (a scratch deck, `op` and
`print all`, on the tree of ddb9734) gives these levels:

| Node | Level | Why |
|---|---|---|
| `vrs` and the `vrs` divider | 0.70 V | the divider's footer is open, so the string and the 1.35 pF hold capacitor float up to `vref` and take no current |
| `vx`, the `vrs/R` string and the beta multiplier's resistor | 0.17 V | sources of off devices with open footers, set by leakage |
| `tail_r` (bias) and `tail` (comparator) | 0.33 V, 0.79 V | tails of off input pairs, set by their leakage |
| sampler bottom plate `b` | `vin` | the input switch stays closed in power-down |
| top plate `top` | `vref` | the top switch stays closed in power-down |

Because `vrs` waits at `vref`, the bias's start-up is mostly the discharge of the hold capacitor through the
divider. In the `bias` deck at slow_cold on the extracted bias (the same deck with its waveform written out), `vrs`
falls from 0.70 V to within 4 mV of its level 0.6 us after `pd` falls, the comparator's current arrives from 0.3
us and overshoots its final 1.38 uA by 15 % once, and the ramp current arrives only as `vrs` reaches its level,
0.6 us after `pd` falls, which sets the 0.78 us of `bias_startup` there.

## Transfer function, trim and calibration

The ramp starts from `vrs` (about 0.224 V) and rises by one count size each clock, so the code is about
(`vin` - `vrs`) divided by the count size, less the comparator and ramp-start delays. With a count size of 2.56 to
2.70 mV, 0.25 V gives a code near 10 and 0.85 V a code near 240. Codes are judged after a two-point calibration,
and one LSB is 0.6 V/256 (2.34 mV).

Trim and calibrate every die as follows:

1. At 27 C and 1.2 V, measure the count size (the ramp rise in one clock) at trim codes around 20, and choose
   the first code whose count size is at least 2.56 mV. It must stay below 2.70 mV, so that 0.25 to 0.85 V fits
   within 256 counts with margin for offsets. One trim step changes the ramp current by 1/(16 + trim), 2.8 % at
   code 20. In the testbench the count size is 0.6 V times 20 ns divided by the time that the ramp takes from
   0.25 to 0.85 V.
2. Hold that code on `trim[5:0]`. Over the temperature and supply range the count size then moves by at most
   4 % (2.31 % at fast_hot in the run, `count_drift` below).
3. At the operating conditions, convert 0.25 V and 0.85 V, giving codes c1 and c2. The calibrated input of a code
   is 0.25 V + (code - c1) x 0.6 V / (c2 - c1).

The ramp starts below 0.25 V on purpose, so that offsets never push the lowest input below code 0, and the raw
offset is therefore about -12 LSB. The raw offset is the input at
which the code would be 0, less 0.25 V, in LSB, from the 0.25 and 0.85 V conversions before calibration. The raw
gain error is the count size at trim code 20 at the corner, against 2.34 mV. Neither is a requirement.

| Corner or sample | Trim code | Count size at 27 C, 1.2 V (mV) | Count size at the corner (mV) | Raw offset (LSB) | Raw gain error (%) |
|---|---|---|---|---|---|
| tt | 20 | 2.587 | 2.587 | -12.14 | 10.36 |
| slow_cold | 28 | 2.607 | 2.620 | -12.30 | -8.54 |
| fast_hot | 13 | 2.589 | 2.649 | -11.28 | 37.71 |
| tt sample 1 | 21 | 2.597 | | -11.08 | 7.82 |
| tt sample 2 | 20 | 2.594 | | -12.19 | 10.66 |
| tt sample 3 | 20 | 2.625 | | -10.06 | 12.00 |

The mismatch samples run at the trim conditions, so their count size at the corner is the one at 27 C and 1.2 V.

Every input below is converted in its own run from power-down on the extracted blocks, and at the three corners
the 0.75 V run converts a second time (in parentheses). The 0.86 V conversion, in the `window` bench, shows the
trip count at the top of the window and is not in the code errors.

| Corner or sample | 0.25 V | 0.35 V | 0.55 V | 0.75 V | 0.85 V | 0.86 V |
|---|---|---|---|---|---|---|
| tt | 11 | 50 | 127 | 204 (204) | 243 | 247 |
| slow_cold | 11 | 50 | 126 | 202 (202) | 240 | 244 |
| fast_hot | 10 | 48 | 124 | 199 (199) | 237 | 241 |
| tt sample 1 | 10 | 49 | 126 | 203 | 241 | 245 |
| tt sample 2 | 11 | 50 | 127 | 204 | 242 | 246 |
| tt sample 3 | 9 | 47 | 124 | 200 | 238 | 242 |

## Results

Every figure in this datasheet comes from one run, and every plot from that run's records, unless it names
another. The run is `.ci/run` on a clean clone of commit 820222c (the commit that carries this datasheet differs from it
only in the documentation, `signoff/pending`, a comment of `benches/pd.sp` and the KLU solver of the `sleep` and
`loop` decks, which gives the same figures to the digits shown), which runs `signoff run` on `signoff/hipramp.toml`,
`ramp_core.toml`, `bias.toml`, `sampler.toml` and `comparator.toml`, each with SIGNOFF PASS. The corners are tt
(typical, 1.2 V, 27 C), slow_cold (slow, 1.08 V, -10 C, worst-case passives) and fast_hot (fast, 1.32 V, 80 C,
best-case passives), and the mismatch rows use three fixed-seed samples at tt. The Source column says what each
figure was simulated on.

| Source | Meaning |
|---|---|
| extracted blocks | The analog top with its four blocks (bias, sampler, ramp core, comparator) as extracted from their layouts (Magic, wiring capacitance without wire resistance, unit fingers merged), joined by the top's six wire estimates. |
| extracted ... alone | One block's configuration: Magic's netlist of that block as extracted, without the merge, with ideal sources around it. |
| model | The real-number model with the parameters of the same corner and sample. |
| drawn layout | The drawn ramp core itself. |
| macro netlist | `spice/hipramp_macro.spice`: the analog top with the extracted blocks, the power-down gate, the supply switch, the rail-good preset and the output holds as schematics, and the controller's routed gate netlist as calls of the kit's cells (no wire loads). |

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| `codes_typical` | at most 1 LSB, tt | 0.368 |  |  | LSB | extracted blocks |
| `codes_corners` | at most 2 LSB | 0.368 | 0.932 | 0.564 | LSB | extracted blocks |
| `codes_mismatch` | at most 2 LSB, 3 samples at tt | 0.554, 0.554, 0.559 |  |  | LSB | extracted blocks |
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
| `trip_086_mismatch` | at most count 250, 3 samples at tt (project row) | 245, 246, 242 |  |  |  | extracted blocks |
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

Each drawn block shows zero DRC errors in the kit's KLayout deck and an LVS match in its own configuration:

| Block | LVS | Wiring capacitance (Magic) | Area |
|---|---|---|---|
| ramp core | 132 devices, 16 ports | 2,114 fF | 20,845 um2 |
| bias | 51 devices, 8 ports | 596 fF | 5,126 um2 |
| sampler | 35 devices, 10 ports | 97 fF | 807 um2 |
| comparator | 48 devices, 9 ports | 303 fF | 2,636 um2 |

`codes_*` are the largest distances of the 0.35, 0.55 and 0.75 V codes (both 0.75 V codes) from the calibration
line of the same corner or sample. `wakeup` is the longest over the inputs of the `adc` bench, the 0.85 V
conversion, and `wakeup_086` that of the 0.86 V conversion. `active_power` counts `vdda` and `vref` and is
averaged from the release of `pd` to the valid code of the 0.85 V conversion. The same average is 49.58 uW at
slow_cold and 89.60 uW at fast_hot. `integrator_pm` and `core_pm` are the worst phase margins of the integrator
loop in reset mode and in ramp mode at 0.25, 0.55 and 0.85 V.

The `pd` bench reads the analog top's current from `vdda` over 25 clock periods, 0.505 to 1.005 us after its
start, as the charge through a 10 kOhm sense resistor less the charge put into the 10 pF behind it, so the
reading does not wait for the filter to settle. The same circuit run to 3 us, with the current taken the same way
over each half microsecond from 0.505 us (scratch decks made from the run folders of `signoff sim
signoff/hipramp.toml pd` at each corner, on the tree of 820222c), read 1.133 to 1.149 nA at tt, 25.36 to 25.44 nA
at fast_hot and 0.001 to 0.128 nA at slow_cold, where a microvolt of drop is 0.1 nA. The row bounds the current at
50 nA, and fast_hot, at 25.36 nA, is the corner that sets it. In power-down some nodes between off devices (the
bias's `vx` divider node, the midpoints of stacked NMOS, the comparator's tail) are held only by leakage, which is
smallest at slow_cold, so there their level comes from the operating point that the simulator finds. With the
controls 50 mV low at slow_cold, the bias's `vx` sat at 0.494 V and the comparator's tail at 0.627 V with ngspice's
default solver, and at 0.187 and 0.759 V with KLU, and the current read 1.100 and 0.096 nA (the `pd` deck of the
run of e43db74 at slow_cold, run again by hand with each solver); at fast_hot the two agree.

The blocks' own rows run on each block alone. `decision_0p2mv` is the longest of three decisions (low after low,
high after low, low after high) from the clock edge, with the input 0.2 mV from the comparator's own threshold.
The threshold lies -0.092, -0.096 and -0.083 mV from `vref` at tt, slow_cold and fast_hot (`offset_mv`), and the
comparator draws 24.5, 21.7 and 27.1 uA while it decides every other clock. `input_settling` is the error of the
charge on `Cs` 1 ns before the top switch opens, for 0.25, 0.55 and 0.85 V through 1 kOhm, from a bottom plate
left at 0.93 V by the last count. The bottom plate comes within 0.1 LSB of 0.25 V 13.7, 26.1 and 8.0 ns after
sampling starts, of the 480 ns that the controller gives it.

`wakeup` and `wakeup_086` run the controller's RTL, which releases the analog on the second clock edge after `pd`
falls. On the macro netlist the release waits for the switched rail: the rail-good preset releases the controller
24.3, 30.5 and 23.1 ns after `pd` falls at tt, slow_cold and fast_hot, and `pd_a` falls 58.5, 58.8 and 58.4 ns
after `pd` in the `wake` bench's power-up run, one clock later than the RTL would release it there. Because the
rail takes at most 31 ns, the macro's first code comes at most two clocks (40 ns) after the `wakeup` figures,
within 6.98 us for 0.86 V at tt. The `wake` bench also reads the controller's current from `vddd` while it counts
(65.5, 56.4 and 83.8 uA) and the average drop of the switched rail below `vddd` (12.2, 11.4 and 14.9 mV).

### Linearity and spectrum

The model records run the controller RTL and the real-number model together in Icarus, with the parameters of the
corner and the comparator noise estimate switched on. Its code-density record is a slow ramp from 0.24 to 0.86 V (10 mV past each
end of the input range) in two halves of 7,908 conversions each at tt, about 66 hits a code, with the conversions
evenly spaced on the 297-clock frame. Its sine record is 4,096 conversions of a coherent sine of 25 cycles
(1,027.6 Hz), 0.55 V +- 0.29 V. Each plot below was made from the tt folder of the run
(`build/signoff/hipramp/spec/adc/tt` in the clone) by `make plots RUN=<that folder>`.

![Transfer curve and INL](transfer_inl.png)

`doc/plots/datasheet_plots.tcl transfer` takes the transition levels from the cumulative code density and draws
the calibration line through the record's transfer at 0.25 and 0.85 V. The INL is each transition's distance from
that line within 0.25 to 0.85 V, in LSB of 2.34 mV. It is within 0.145 LSB at tt (model). The model's only static
nonlinearity is the parabolic ramp bow, so this plot shows the model, and the transistor linearity is given by the
`codes_*` and `ramp_linearity` rows.

![DNL](dnl.png)

`doc/plots/datasheet_plots.tcl dnl` uses the bench's own measurement (`model_measure::dnl`), so its worst value is
the `dnl` row: 0.117 LSB at tt (model). The DNL is given in LSB of 2.34 mV, scaled from the mean code width (one
count, 2.59 mV at tt), and the lowest and highest codes of the record, which collect the overrange, are left out
(codes 8 to 246 remain at tt). With 66 hits a code, the counting spread alone is about 0.12 of a code width, so
the record bounds the DNL rather than resolving it.

![Spectrum](spectrum.png)

`doc/plots/datasheet_plots.tcl spectrum` uses the bench's `model_measure::spectrum` without a window, and its
title gives the SNDR from the bench's own sine fit (`model_measure::sndr`): 48.58 dB at tt (model), the `sndr` row.

Codes 1 and 2 are narrower than the rest. At tt and slow_cold the ramp leaves its reset level 27.9 and 33.2 ns
after the release and the preamp lags the top plate by 10.8 and 12.2 ns (model parameters below), so more than a
clock passes before the first decision sees the ramp. Both codes lie below the calibrated range, where 0.25 V
gives code 10 or 11, so the density record leaves them out.

## Power

| Figure | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|
| Active power, `vdda` and `vref`, 0.85 V conversion | 66.18 | 49.58 | 89.60 | uW | extracted blocks |
| Power-down current of `vdda` | 1.147 | 0.128 | 25.36 | nA | extracted blocks |
| Power-down current of `vdda`, controls 50 mV below `vdda` | 1.239 | 1.100 | 29.06 | nA | extracted blocks |
| Current from `vref` | 2.282 | 2.087 | 2.509 | uA | extracted blocks |

The power-down current of `vdda` is read on the analog top alone, with the controls held as a powered controller
holds them in sleep, the clock running, trim code 20 and 0.85 V at the input. The specification's point is
fast_hot, where 25.36 nA is within the 50 nA limit.

The whole macro sleeps at nanoamps as well. The `sleep` bench runs the macro netlist with `pd` high, the clock
stopped and code 0 held, which is the held code that leaks most (code 255 leaked 0.41 nA less at fast_hot in the
two-code version of the deck, `signoff sim signoff/hipramp.toml sleep --corner fast_hot` on commit daeb446, with
the bias, the sampler and the comparator as schematics, 43.59 against 44.00 nA). It then takes `vddd` away with
`pd` still high.

| Figure | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|
| Sleep current of the macro, `vdda` and `vddd` (`macro_sleep_current`) | 2.237 | 0.329 | 43.80 | nA | macro netlist, extracted blocks |
| Current of `vdda` with `vddd` at 0 V (`vddd_off_current`) | 1.290 | 0.143 | 27.22 | nA | macro netlist, extracted blocks |
| Current of `vddd` while the controller counts (`wake` bench, counts 126 to 129) | 65.5 | 56.4 | 83.8 | uA | macro netlist, extracted blocks |

These figures leave out `vin` and `vref`, which still draw leakage in power-down, because the input and top
switches stay closed.

The sleep current at fast_hot splits by block as follows. Each block of the macro sits on its own supply source in
`benches/blocks/sleep_split.sp`, joined as the macro netlist joins them, with the four analog blocks as extracted,
in sleep with the clock stopped and code 0 held (`tclsh benches/blocks/run.tcl sleep_split fast_hot` on the tree
of dfea039, whose circuit is that of the run named under Results).

| Block | Supply | Current at fast_hot (nA) |
|---|---|---|
| ramp core | `vdda` | 14.39 |
| comparator | `vdda` | 4.79 |
| sampler | `vdda` | 4.47 |
| bias | `vdda` | 3.23 |
| power-down gate | `vdda` | 0.36 |
| supply switch (header, its driver and the clamp) | `vddd` | 9.14 |
| output holds | `vddd` | 6.44 |
| rail-good preset | `vddd` | 1.05 |
| controller, on its switched rail | (through the header) | 0 |
| total | | 43.87 |

In sleep the analog sees the controller's outputs at 0 V instead of their sleep levels, which costs it about
1.5 nA at fast_hot (26.87 nA against the 25.36 nA of `pd_current`). The header is sized from its own off current at fast_hot
(0.2 nA for each um of width at L 0.5 um, where the product of on-resistance and off current is lowest), and every
always-on gate uses stacked minimum NMOS and long PMOS devices, because a single minimum NMOS leaks 0.43 nA there.

## Layout and area

The analog blocks are drawn in Magic from the kit's device generators. Each layout script reads the block's device
sizes from its SPICE file and checks its matched groups in code before drawing (the README's Layout section gives
the placement tables). The plots are made by `make png` from the built layouts.

| Block | Size | Area | Ports |
|---|---|---|---|
| ramp core | 143.76 x 145.00 um | 20,845 um2 (`core_area`) | labelled on the tops of their buses inside the cell |
| bias | 73.59 x 69.66 um | 5,126 um2 | all on the north edge |
| sampler | 40.94 x 19.71 um | 807 um2 | `ramp` and `vin` west, `top` and `vref` east, controls and supplies south |
| comparator | 39.45 x 66.81 um | 2,636 um2 | `inp` and `inn` west, `clk`, `clr` and `out` east, `ib`, `pd` and supplies south |

![Ramp core layout](ramp_core_layout.png)

![Bias layout](bias_layout.png)

![Sampler layout](sampler_layout.png)

![Comparator layout](comparator_layout.png)

The wiring capacitance of each drawn block replaces the wire estimates that its schematic carried. The figures
below are totals of Magic's extracted capacitance on each net (`signoff extract`, the build of the CI run named
under Results), against the estimate that the schematic had.

| Block | Net | Extracted | Estimate before |
|---|---|---|---|
| comparator | `pre_n`, `pre_p` | 22.5, 22.2 fF | 2 fF each |
| comparator | `clk_on` | 25.2 fF | 3 fF |
| comparator | `x_set`, `x_keep` | 30.6 fF each | none |
| sampler | `top` | 5.7 fF | 5 fF |
| sampler | `b` | 34.1 fF | 3 fF |
| bias | `pg` | 45.6 fF | 5 fF |
| bias | `vrs` | 42.8 fF, beside the 1.35 pF hold capacitor | 10 fF |

The comparator's latch nodes carry the shields and matched tracks that keep its threshold within 0.1 mV of
`vref` (the `comparator` bench's `offset_mv`), so its latch devices are 2 um wide to keep the decision at 0.2 mV
overdrive within 8 ns at slow_cold. The figures of the blocks' own rows are under Results.

In the CI run, the project's rule script (`make rules`) measured every N+ area within 6.72 um of a substrate tie in
the ramp core, 4.78 um in the bias, 10.74 um in the sampler and 2.78 um in the comparator (LU.b, at most 20 um),
and found no wide line on Metal1 to Metal5 or TopMetal2 closer to another line than its rule allows. The
controller and the analog top are not drawn yet, so no macro area is given.

## Real-number model

The model (`model/hipramp_model.sv`) describes the analog top in SystemVerilog and runs with the controller RTL.
Its equations are these:

- The ramp leaves `VRS` a start delay after the reset release (`t0`, which lags the clock edge by the control
  delay) and follows its chord plus a parabolic bow, up to `RAMP_TOP`. With `tau = t - t0 - START_DELAY_NS` and
  a count of `Tc` = 256 clocks, `ramp = VRS + s tau + 4 BOW_MV tau (Tc - tau) / Tc^2`, where the slope `s` is
  `COUNT_MV (16 + trim) / (16 + TRIM_REF)` per clock.
- When the top switch opens, the bottom plate is held at `vin`. The top plate then follows the bottom plate
  through the capacitive divider: `top = vref + PEDESTAL_MV + GAIN (bottom - held bottom)`.
- At each rising clock edge the comparator sets its output latch, after `DELAY_NS`, when
  `top(t - LAG_NS) - vref - THRESHOLD_MV` plus a Gaussian noise sample of `NOISE_UV` rms is above zero. The clear
  and `pd` hold the latch reset.

The conversion bench characterises every parameter at the corner and sample that it converts, and builds the model
of that corner and sample from them. The values of the run follow.

| Parameter | tt | slow_cold | fast_hot | Unit | Taken from | Simulated on |
|---|---|---|---|---|---|---|
| `VRS` | 0.2253 | 0.2254 | 0.2258 | V | ramp deck: the ramp 1 ns before the reset release | extracted blocks |
| `COUNT_MV` | 2.587 | 2.620 | 2.649 | mV | ramp deck: a parabola fitted to the ramp every 8 counts, its chord over the count | extracted blocks |
| `START_DELAY_NS` | 27.94 | 33.20 | 24.72 | ns | ramp deck: where that parabola leaves the reset level | extracted blocks |
| `BOW_MV` | 0.068 | 0.092 | 0.134 | mV | ramp deck: the parabola above its chord at mid-count | extracted blocks |
| `RAMP_TOP` | 0.899 | 0.907 | 0.916 | V | ramp deck: the highest level in the deck, which ends 6 clocks after the count; the model holds the ramp there | extracted blocks |
| `GAIN` | 0.757 | 0.781 | 0.731 | | ramp deck: the top plate against the ramp at `vin` +- 50 mV | extracted blocks |
| `PEDESTAL_MV` | 1.66 | 1.40 | 1.94 | mV | ramp deck: the top plate where the ramp passes `vin` | extracted blocks |
| `CONTROL_DELAY_NS` | 1.10 | 1.15 | 1.07 | ns | ramp deck: the reset release after its clock edge | extracted blocks |
| `THRESHOLD_MV` | -0.082 | 0.059 | -0.119 | mV | latch deck: the top plate at the first deciding edge while the sampler's ramp input rises 0.16 mV a clock | extracted blocks |
| `DELAY_NS` | 2.56 | 5.37 | 1.86 | ns | latch deck: the output set after that edge | extracted blocks |
| `LAG_NS` | 10.80 | 12.19 | 9.90 | ns | preamp `.ac`: 1/(2 pi f3dB) | extracted blocks |
| `NOISE_UV` | 156.1 | 148.5 | 171.3 | uV | preamp `.noise` over its band, referred to the input by the preamp gain (12.8 at tt), with the latch's kT/C on 5 fF through the same gain: an estimate | extracted blocks |
| `TRIM` | 20 | 28 | 13 | | the trim search | extracted blocks |

The ramp deck runs one sample and count of 0.55 V on the whole analog top with the controller's timing. The
latch and preamp decks run the same analog top, with its instances in the same order so that a mismatch sample
draws the same values for every device, and bring out only the sampler's ramp input and the comparator's input
to drive them from the bench. The model's
agreement with the transistors (`model_agreement`) compares trip levels before quantisation, with the model
noise-free, for every input at each corner, and fails when the delivered codes differ by more than one.

## What is not covered

- ngspice has no periodic noise analysis, and its devices are silent in a transient. The comparator noise is
  therefore an estimate from `.noise` that enters the model only. The transistor conversions carry no noise.
- DNL, INL and SNDR come from the model, not from transistor records, which are too long for CI.
- `model_agreement`, DNL and SNDR are judged at the three corners. The mismatch samples run the conversions
  only, because their rows judge the codes and the 0.86 V trip.
- The density rules are not run on the drawn blocks in their sign-off, and the controller's flow runs the flow's own
  DRC deck (`sg13g2_minimal`) without its density rules, because they apply to a whole chip after fill. Antenna
  rules are not run on the drawn blocks, wire resistance is not extracted, and the blocks' own rows are shown
  without mismatch.
- The four analog blocks are drawn and simulated as extracted, with wiring capacitance and no wire resistance,
  but the analog top is not drawn, so the routes between the blocks are six capacitor estimates. The power-down
  gate, the supply switch, the rail-good preset and the output holds are simulated from their schematics, and the
  controller through its RTL and its routed gate netlist without wire loads. The macro's strap between `vssd` and
  `vssa` is a 0.1 Ohm estimate in the macro netlist.
- The active power figures leave out the controller's current from `vddd`, which the `wake` bench gives for a
  count. The conversions run the controller's RTL through `d_cosim`. The controller's gate netlist, the supply
  switch, the preset and the holds run only in the `sleep` and `wake` benches.
- The macro's sleep current is taken with the clock stopped. The analog's own `pd_current` is taken with the clock
  running.
- A full-length first conversion on the extracted blocks takes up to 208 CPU-s in ngspice on the machine of the
  run, against an aim of 60 s, which stands on the pending list. The sign-off therefore converts six inputs
  (seven conversions at the corners) and leaves long records to the model.

The other combinations of the specification's ranges (slow and cold, fast and hot at the low supply, and the
passives against the transistors) are run outside CI and recorded in Corner crossings.

## Making the plots

The four plots of the model and the wake-up are made by `make plots RUN=<run folder>`, where the run folder is one
corner or sample of the `adc` bench (`build/signoff/hipramp/spec/adc/tt` after a sign-off run). It runs
`tclsh doc/plots/datasheet_plots.tcl transfer|dnl|spectrum|wakeup RUN OUTPUT.png` once for each plot and needs
gnuplot (Debian package `gnuplot-nox`). The `wakeup` plot runs ngspice for about 75 s on one thread in a scratch
folder under `/tmp` (`--scratch` names another). The `transfer` plot assumes the bench's density sweep, 0.24 to
0.86 V, and stops with a message when the record does not match the model's single conversions at 0.25 and 0.85 V.
For a run with another sweep, give `SWEEP="LOW HIGH"`. The layout plot is made by `make png`.
