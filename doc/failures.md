# Design failures

Each entry gives what failed, its cause and the fix.

## Controller through d_cosim

- Every controller state advanced twice a clock. The input bridges had `in_low` at 30% and `in_high` at 70% of
  `vddd`, and the unknown band between them reached Icarus as a second rising edge (0 to x, then x to 1). The
  bridges now use one threshold at half the supply.
- The controller started its sequence while `pd` was still high. d_cosim passes an input to Icarus only when it
  changes, so a `pd` held high from time zero was never seen. The conversion bench now gives `rst_n` and `pd` an
  edge after time zero.

## Conversion bench run time

- A conversion took 176 s on one core. The deck asked for a 0.2 ns time step, which ngspice also took as the
  largest step, and the digital bridges dropped the truncation tolerance to 1. The step is now 1 ns with a 5 ns
  limit and `xtrtol=7`, and the comparator latch is clock-gated while `clr` is high (80 clocks of hold-off).
  A full-length conversion (7.3 us) still takes about 85 s when the machine is loaded, against an aim of 60 s.
  Most time points sit within 1 ns of the clock edges, where the latch regenerates.
- The 0.25 V run stopped with 'Timestep too small' at a clock edge during the repeated conversions, with gear
  integration. A 1 TOhm shunt on every node moved the failure to another edge. The conversion decks then used the
  trapezoidal rule, which ran the same deck through. `reltol` stays at 1e-4: at 1e-3 the time step collapsed too.
- The trapezoidal rule did not cure it: the 0.85 V runs at tt and slow_cold stopped at rising clock edges (4.91 us
  and 2.51 us), and again under gear (6.43 us and 8.23 us); only a third setting without `xtrtol` ran through, and
  each of those inputs took about 490 s. Every stop fell on a rising clock edge, where the controller sees input
  events. d_cosim cannot take a step back, so when an accepted step runs more than its output delay (1 ns) past
  an input event it cuts the step with temporary breakpoints, and those cuts collapsed the step. The largest time
  step is now 1 ns, the controller's output delay, so no cut is needed: both failing decks then ran through under
  the first setting (about 240 s each for two conversions). The bench had meanwhile been given a fallback that
  repeated a stopped run under the next setting; no run needed it after the fix, and since settings moved codes
  (see the relative tolerance below) it mixed solvers within a corner, so it was removed: every conversion runs
  under one setting, and a run that stops fails the bench.
- Each run now stops 25 clocks after the clock at which its expected code (from the count size at the corner)
  would arrive, and runs again at full length when no valid code came by then. Short codes take less time
  (0.25 V in about 30 s), but the 0.85 V run with its second conversion (645 clocks) still took 207 to 218 s on one
  core of a machine running eight such runs (`signoff sim signoff/hipramp.toml adc` at tt, slow_cold and fast_hot,
  and three mismatch samples at tt, schematic), about 0.33 s a clock. A full-length first conversion (369 clocks
  with the margin) so takes about 120 s against the aim of 60 s, and stays in `signoff/pending`. Three changes
  are recorded above and here (time step and truncation tolerance, clock-gated latch, early stop); the 1 ns step
  of the d_cosim fix costs about a third of the gain back.
- Relative tolerance. The conversion decks run at `reltol=1e-4`. The 0.55 V deck at tt gave code 124 there, but
  123 at 3e-5 and 1e-5; the ramp at 4 us agreed within 3 uV, and the two runs differed only in the latch decision
  at one clock, where the preamp difference was -1.07 mV against -0.77 mV (about 0.08 mV at the input). At 5e-4
  the seven codes at tt equalled those at 3e-5 in about 60 % of the time, so the decks moved to 5e-4; the next
  clean-clone CI run then failed `codes_corners` at fast_hot with 2.57 LSB, because four codes there had moved by
  one (0.25 V 8 to 7, 0.35 V 47 to 48, 0.55 V 124 to 123, the first 0.75 V code 200 to 201). The 0.35 V deck at
  fast_hot gave 47 at 1e-4, 3e-5 and 1e-5, 48 at 5e-4, and 40 at 1e-3, where the latch decided against a preamp
  difference of 151 mV. The decks are back at 1e-4, and a full-length first conversion takes about 90 s on a core
  of an idle machine (the 0.55 V deck, 248 clocks, took 58 s alone) and about 120 s on a loaded one, over the
  aim of 60 s.

- Where the time steps go. A profile of the 0.25 V deck at tt (134 clocks, schematic, `reltol=1e-4`) gave
  6947 accepted time points (about 52 a clock), 23540 Newton iterations, and 22.8 of its 25.8 s in device
  evaluation. The points a clock were the same in the hold-off, where the latch is gated off (46 to 48), and in
  the count, where it regenerates (48), so the latch is not the cost. Each clock edge is a breakpoint of the
  source, after which the step restarts at a tenth of its size and doubles back up (about 12 points a pulse
  corner), and the 1 ns largest step adds about 16 points a clock in the quiet stretches.
- Three attempts on that cost were measured against the same deck and not taken. A clock made as a smooth
  B-source (a tanh of a sine, no breakpoints) stopped with 'Timestep too small' at the first edge. A largest step
  of 2 ns with the controller's output delay raised to 2 ns cut the Newton iterations by 10 %. Both together cut
  them by 15 %, but the 0.25 V code moved from 10 to 2, because the controller's outputs then reached the
  switches a nanosecond later than the clock that the comparator decided on.
- What was taken instead works on the number of clocks and on the cores. The trim search runs the design-centre
  code at the trim conditions and at the corner first, then the predicted code and its two neighbours together,
  where it ran up to six codes one after another. Every conversion deck runs in its own folder as its own ngspice,
  two at a time (`--workers 2`), longest first. Each deck stops 12 clocks after its expected code (25 before) and
  runs again at full length when no code came by then. Only the 0.75 V run converted twice then, because the second
  0.85 V conversion made the longest deck (633 clocks, 227 CPU-s at tt), and the 0.86 V case needs a deck of its
  own. The tt corner then took 743 core-s for 11 runs and 0.336 s a simulated clock over its conversions, with a
  longest deck of 349 s on a machine shared with other runs (`signoff sim signoff/hipramp.toml adc --corner tt
  --samples 0`, schematic, before the second 0.85 V conversion was dropped).

## Kick on vrs when the ramp gate closes

- With the `vrs` divider raised to about 310 kOhm, the conversion of 0.85 V at tt started its count with `vrs`
  0.45 mV below its level before the ramp gate closed, against 0.234 mV (0.1 LSB). The ramp gate joins the bottom
  plate, held at the input, to the ramp, so the ramp and the virtual ground jump by about 130 mV. The op-amp's
  pair tail follows by about 78 mV and its gate capacitance, about as large as the 0.34 pF hold capacitor, carried
  a 42 mV spike onto `vrs`; the divider then recovered it with a time constant of about 50 ns. A smaller hold
  capacitor (0.1 pF) made it worse (0.76 mV), as the spike grew. At 1.35 pF the spike is 16 mV and `vrs` is
  0.15 mV low when the count starts (0.85 V deck cut at 2.3 us, tt, schematic). The bias start-up to 1 % then
  takes 0.57, 0.68 and 0.47 us at tt, slow_cold and fast_hot (`signoff sim signoff/hipramp.toml bias`), within
  the 0.8 us budget.

## Bias outputs

- The analog top fed the ramp core from `ib_amp` and left `ib_ramp` open. The ramp core has one bias input that
  serves its op-amp and its DAC, so the bias now has the outputs `ib_cmp` and `ib_ramp` only.

## Power-down current bench

- Averaging the supply source current in a transient with 100 ps clock edges gave a negative leakage at tt
  (-1.3 nA). The bench now feeds the converter through 10 kOhm and 100 pF and reads the steady drop.
- The time step still collapsed at clock edges after that, under gear and under the trapezoidal rule, with any
  tolerance. A run with the controller outputs replaced by fixed waveforms went through, and so did one in which
  the bridges drove unloaded nodes. The bridges fed the resistive analog inputs directly, and the Newton
  iteration failed there. Each control now leaves the controller through a kit buffer cell (`sg13g2_buf_1` on
  `vddd`), as it will on silicon, and the runs go through.

## Ramp current with the trim held

- The trim code is searched once a process corner at 27 C and 1.2 V and held at the corner's temperature and
  supply (Design review of the plan, the row on trim searched again at each temperature). With that, the count
  size at fast_hot rose from 2.591 mV at the trim conditions to 3.033 mV (+17 %), and at slow_cold 0.85 V gave
  code 255 in both conversions, so the upper calibration point was lost (`signoff sim signoff/hipramp.toml adc` at both corners, schematic,
  before the fix below).
- Cause, from operating-point runs of the bias and ramp core schematics: two mirror stages between the reference
  current and the DAC (an NMOS copy of the op-amp bias diode into a PMOS diode, then a PMOS copy) had drains that
  follow `vdda`, and raised the DAC current by 10.5 % from 1.08 to 1.32 V. The DAC's diode-connected reference
  stack sat at its own gate voltage, 55 mV when fast and hot, below the four thermal voltages that saturate a
  device in weak inversion, while the legs' drains sit at the virtual ground (0.228 V); the stack-to-leg ratio rose
  by 7.7 % at tt and 15 % at ff from -10 to 80 C. A source follower that lifted the stack's drain to 0.3 to 0.6 V
  still left a drift of 7.9 % at tt, because the drains then differed the other way.
- Fix: the DAC reference comes straight from the bias's resistor current (`ib_dac`, one PMOS copy), and an
  amplifier in the ramp core holds the reference stack's drain at `vrs`, the level of the legs' drains, driving the
  stack gates, with the stack as its Miller-compensated second stage. At trim 20 the stack-to-leg ratio then
  stays within 0.5115 to 0.5170 (36/70 is 0.5143) over the three processes, -10 to 80 C and 1.08 to 1.32 V, and
  the DAC current within -1.6 % to +1.3 % of its value at 27 C and 1.2 V of the same process (operating-point
  runs of the bias and ramp core schematics, with a sense source added in a copy; not kept).
  A 2 mV step on the amplifier's reference input settles without overshoot at tt, slow_cold and fast_hot. The
  project row `count_drift` holds the `adc` bench's count size at the corner within 4 % of that at the trim
  conditions.
- While wiring it, the reference stack's drain was left on an inner node instead of the `ibd` pin, so no current
  reached it and the ramp never rose; the `ramp` bench stopped on its failed measures at tt.

## Loop bench phase

- The loop bench printed a phase margin of 428.8 deg in ramp mode at 0.55 V. The continuous phase starts at 1 kHz,
  which may lie a whole turn from the principal value. The margin is now taken within one turn.

## Wake-up transient below ground

- In the `ramp` bench at slow_cold the tail node of the new DAC reference amplifier sat 0.29 V below vssa for
  0.3 us after pd fell, and with it that pair's well, which was tied to the tail. In power-down the `vrs`
  divider's footer is open, so `vrs` rests at `vref`; at the release it falls to 0.23 V within nanoseconds, and
  the pair's gate-to-well capacitance carried the step onto the unbiased tail. The pair's wells are now on
  `vdda`: the tail then dips to -0.14 V as a p+ diffusion in a well on `vdda`, so the tail forward-biases no junction,
  and the DAC gate line dips to -12 mV instead of -39 mV. The ramp and virtual ground still dip to -0.09 V
  at slow_cold from the same step through the integrator op-amp's pair, whose wells sit on its tail;
  the op-amp is sized on that choice and is left as it is. Resting `vrs` at ground would remove the step, but
  needs a switch in series with `vref`: a PMOS there lowered `vrs` by 4.6 % at slow_cold, so it was not taken.

## Loop bench hold inductor

- The first loop run on the extracted core gave a phase margin of 3.2 deg at tt with a unity-gain frequency of
  3.5 kHz in every ramp mode (`signoff run signoff/ramp_core.toml`). The bench holds the ramp-mode operating point
  with an inductor from the ramp to the virtual ground, and at 1 kH it resonated with `Cr` near 3.5 kHz, inside
  the sweep (1 kHz to 1 GHz). At the parallel resonance the feedback path opens and the loop gain falls through
  0 dB. The inductor is now 1e9 H, which puts the resonance near 4 Hz. The reset mode, which has no inductor,
  gave 66.0 deg at tt before and after. On the schematic the worst margins then became 75.4, 79.6 and 69.1 deg at
  tt, slow_cold and fast_hot (`signoff sim signoff/hipramp.toml loop --corner fast_hot,tt,slow_cold -j 3`,
  schematic, with the 1.35 pF `vrs` hold capacitor).

## Extracted conversion run time

- With Magic's netlist of the drawn core in the conversion bench, the 0.86 V conversion at tt took 358 CPU-s
  against about 110 s on the schematic. Magic extracts every unit finger as its own transistor: 570 devices, 122 of
  them dummies with all four terminals on `vssa`, against 70 in the schematic. `tools/merge_extracted.tcl` now
  writes the same circuit with the fingers that share gate, bulk, size and source-drain pair as one device of `ng`
  fingers with the summed width and junction areas, drops the shorted dummies and sums parallel wiring
  capacitors (111 devices, every node and capacitance kept). The kit's mismatch model scales with the merged
  device's area as it does for the schematic's `ng` devices. The trim runs at tt gave the same count sizes to
  five digits (2.5671, 2.4959 and 2.6386 mV) in 10 CPU-s against 33 to 36 CPU-s, and the 0.86 V conversion took
  117 CPU-s (`signoff sim` of a copy of `signoff/hipramp.toml` with `extracted` set, tt, no samples, extracted
  layout). `make extract` builds it and `signoff/hipramp.toml` simulates it.

## vrs at the count start on the extracted core

- On the extracted core `vrs_settle` rose from 0.15 to 1.0 to 1.5 mV at tt and slow_cold, on every input,
  0.25 V included. A probe of the 0.25 V conversion at tt showed `vrs` back at its level within 0.001 mV
  before the reset release, and a 1.9 mV dip that starts with the release edge itself (the reset switch's charge
  injection moves the virtual ground by 3 mV and the op-amp's pair carries it onto `vrs`), which recovers within
  about 10 ns. The bench sampled `vrs` where the reset line crosses half the supply, inside that edge. It now
  takes `vrs` 1 ns before each release, the last moment before the count starts, and prints the lowest `vrs`
  within 20 ns after each release apart as `vrs_release_mv`. That dip comes at the same point of every
  conversion, so it adds to the offset that calibration removes.
- What is left before the count starts. With the bench taking `vrs` 1 ns before each release, the first layout of
  the core gave 0.18, 0.23 and 0.30 mV at tt, fast_hot and slow_cold against 0.234 mV (`signoff sim
  signoff/hipramp.toml adc --corner tt,slow_cold,fast_hot --samples 0 -j 3`, extracted layout, 1.35 pF hold
  capacitor). The error grows with the input (0.006 mV at 0.25 V, 0.18 mV at 0.85 V at tt), and the worst case is
  the repeated 0.75 V conversion at slow_cold. A probe of the 0.85 V conversion at tt shows the cause: when the
  ramp gate closes, the virtual ground jumps by 60 mV and then undershoots by 12 mV, the op-amp's pair tail
  follows by 33 mV, and `vrs` follows the tail through the pair's gate capacitance by about a quarter of that. At
  the count start, two clocks later, the integrator in reset has not finished settling that step, and `vrs` is
  0.18 mV low. In repeated conversions the integrator reset after the code adds a kick that the 24 sampling
  clocks have not fully recovered. Three hold capacitors were run (extracted layout):
  - 1.35 pF (taken): 0.2975 mV at slow_cold (second 0.75 V conversion), bias start-up 0.68 us at slow_cold.
  - 2.7 pF: the 0.86 V case fell from 0.233 to 0.100 mV at fast_hot but only from 0.231 to 0.183 mV at slow_cold,
    and the bias start-up took 1.25 us at slow_cold, over its 1 us limit (`signoff sim signoff/hipramp.toml bias`),
    because the reference current follows `vrs` with the divider's time constant.
  - 2.0 pF: first conversions at slow_cold within 0.17 mV, but the repeated 0.75 V conversion fell to 0.445 mV,
    because the reset kick now decays more slowly within the 24 sampling clocks, and the bias start-up took
    0.96 us at slow_cold.
  The hold capacitor trades the kick against the recovery, and the two transition clocks of the conversion
  sequence leave the integrator too little time to settle the ramp-gate step. The row `vrs_settle` stays unmet
  in `signoff/pending` with its best figure. Note that the part of this error that follows the input is a gain
  error that the two-point calibration removes.

## Floating nodes of the DAC legs that are off

- On the extracted core the ramp bench's `inl_mv` was 0.836 mV at tt against 0.159 mV on the schematic, and the
  repeated 0.75 V conversion gave a code one or two above the first at tt and fast_hot (`.ci/run` on a clean clone,
  `codes_typical` 1.30 LSB at tt and `codes_corners` 2.60 LSB at fast_hot against 1 and 2 LSB). A trim leg that is
  off has its bottom switch open, so its two internal nodes (between the two `nu`-gated fingers, and above the
  switch) float. Its fingers then sit just at cut-off and charge those nodes from the virtual ground with a current
  that decays over microseconds after each wake-up, which the extracted wiring (50 to 200 fF on those nodes)
  makes large enough to bend the ramp. Removing only the wiring capacitors of the off legs' nodes from a copy of
  the merged netlist gave 0.144 mV. In the 0.75 V deck at tt the second ramp ran 1.58 mV below the first 4 us
  after its count started (0.27 mV on the schematic), and 0.21 mV with those capacitors removed.
- Tying only each off leg's bottom node to the virtual ground left 1.58 mV between the two ramps, because the
  middle node still floated. Tying both nodes of each off leg to the virtual ground left 7.5 uV, and switching the
  off legs' gates to ground left 72 uV (hand-edited copies of the extracted netlist of the layout before the fix,
  0.75 V deck at tt).
- Taken: each trim leg has a small NMOS (`xt5` to `xt0`), on while its trim bit is 0, from its bottom node to the
  virtual ground, and the array's tracks are ordered so that each leg's middle node runs between its own leg's
  track and the virtual ground, which need no charge through the fingers once the tie holds the leg at the
  virtual ground. The part of the middle node of leg 5 that must still be charged fell from 112 to 21.5 fF. The
  extracted ramp bow is now 0.080, 0.064 and 0.148 mV at tt, slow_cold and fast_hot, and the repeated 0.75 V
  conversion gives the code of the first at every corner and sample (`.ci/run` on a clean clone, extracted core).
  The ties leak from the virtual ground into the off legs' switches when fast and hot, which moved `count_drift`
  at fast_hot from -0.48 to +2.14 %, within its 4 % (the two clean-clone CI runs before and after the fix).

## First-stage cascodes of the op-amp out of saturation at fast_hot

- Operating points were read at the three corners: the loop deck on the extracted core in ramp mode at 0.85 V
  (the deck of `signoff run signoff/hipramp.toml`, `op` and `show n : vds vdss ids`), and the sizing bench on the
  schematic at 0.55 V. At fast_hot the first-stage cascodes `xnca` and `xncb` sit in triode (extracted: vds 0.078
  and 0.066 V against a vdss of 0.165 and 0.168 V), while the loads `xnla` and `xnlb` keep 13 to 20 mV. At tt
  every device of the stack keeps 12 to 28 mV. At slow_cold the loads keep only 4 to 5 mV (vds 0.133 V against
  0.129 V) and the cascodes 110 to 125 mV.
- Cause: the loads' gates sit on `d_a`, so the A branch has one load Vgs for two saturation voltages, and the B
  branch has the Vgs of `xno`. At fast_hot `d_a` is 0.278 V against 0.18 + 0.165 = 0.345 V, 67 mV short. The
  cascode bias `xncd` only moves the split between the two devices.
- Four sizes were tried on the schematic sizing bench at the three corners (hand-written decks from
  `sizing::opamp::deck`): `l_load` 4 um (fast_hot cascode -42 mV, loads -2 to -15 mV at every corner, gain at
  fast_hot 60.2 dB); `l_load` 6 um with `w_load` 2 um (loads -54 to -61 mV at every corner); `w_casc` 6 um
  (fast_hot cascode -120 mV, tt cascode -17 mV); `w_casc` 6 um with `l_cbias` 3 um (fast_hot cascode -90 mV,
  tt 9 to 42 mV, slow_cold loads 35 mV, gain at fast_hot 63.3 dB). In every case the load and cascode margins
  together stayed 48 to 68 mV short at fast_hot.
- Not mended. Closing it needs a lower current density in the loads, the cascodes and `xno` (wider devices, more
  capacitance on `d_a` and `out1`, less phase margin) or another first-stage load: a new sizing run with the stack
  margins as measures and a new op-amp layout. The cascodes add no gain at fast_hot. The sizing record's worst
  gain there is 61.3 dB, above the architecture's 60 dB (which it states at slow_cold). The figures that depend
  on the gain are met on the extracted core: `ramp_linearity` 0.148 mV against 1.2 mV, and `codes_corners`
  0.755 LSB at fast_hot.
- Mended by a folded-cascode first stage with a PMOS mirror and a PMOS second stage, which sets no device's
  drain at an NMOS Vgs. Every amplifying device now keeps at least 86 mV of vds - vdss, and the sizing problem
  and the `opamp_saturation` row measure it (see "Folded first stage of the op-amp" below).

## Model output latch held through the clear

- The logic bench forced the model's comparator output high before the clear and released it. The 1 stayed
  through the clear and the controller captured code 0 (4 failures), because the model cleared its output latch
  only on a change of `clr` or `pd`, not while `clr` stayed high.
- Fixed: the output is the latch state gated by `clr` and `pd`, as the SR latch of the comparator is held clear
  by its inputs. The model's noise-free trip level is also cleared with the latch, so a count without a trip no
  longer shows the level of an earlier count (`signoff sim signoff/hipramp.toml logic`: 0 failures).

## Preset registers behind an inverter in the flow

- The controller's preset registers (`pd_a`, `ramp_rst`, `phi_top`, `phi_in`, `clr`) have no flip-flop with a set
  input in the kit. Synthesis built them from a reset flip-flop with inverted data and put an inverter after its
  Q output, so the netlist walk of the flow bench counted them as controls not driven from a flip-flop.
- Fixed: `sg13g2_dfrbpq_1` and `_2` are kept out of synthesis, so these registers drive their ports straight from
  the Q_N output of `sg13g2_dfrbp_1`, at about 7 % more flip-flop area (`signoff sim signoff/hipramp.toml flow`:
  `unregistered_controls` 0).

## First codes narrowed by the ramp start

- A code-density sweep of the model from 0.2 to 0.9 V, past every code, gave a DNL of -0.94 LSB at code 1
  (hand run `HIPRAMP_INPUTS="0.25 0.55 0.85" signoff sim signoff/hipramp.toml adc --corner tt --samples 0`,
  model with the parameters of the extracted core, 72 hits a code).
- Cause: the ramp leaves its reset level 13.5 ns after the release, and the preamp lags the top plate by 8.3 ns,
  so together more than a clock passes before a trip can be decided, and the decision at the first counting edge
  sees almost no ramp. Codes 1 and 2 are narrow. Both lie below the calibrated range, where 0.25 V gives code 10
  or 11.
- Not mended. The code-density test sweeps 0.24 to 0.86 V, 10 mV past both ends of the calibrated input range,
  and the datasheet states the narrow first codes.

## Conversion bench time with the model

- The first clean-clone CI run with the real-number model (`.ci/run` on a clean clone of 4efe716,
  915 s in all) gave the `adc` bench 5,073 core-s and a longest corner of 731 s, 41 % of its 30-minute time-out,
  which the CI time table fails. The model decks added about 110 CPU-s a corner (latch 46, ramp 53), the
  Icarus runs about 87 CPU-s, and the fixed frame made the repeated 0.75 V run the longest deck (598 clocks,
  212 CPU-s). All corners and samples run at once, twelve ngspice on eight cores, so the longest corner's span
  follows the bench's whole CPU time.
- Taken: the model decks let ngspice choose steps up to 5 ns (the
  conversion decks keep 1 ns for d_cosim). The latch deck holds off 50 clocks and sweeps 0.16 mV a clock. The
  code-density record keeps 66 hits a code, above the 64 needed. The Icarus runs start as soon as the model
  decks end, while the conversions still run. The model skips a count's later decisions once its latch holds a
  trip and the trip level is known. The count size at the corner now comes from the model's ramp deck, which
  drops a ramp deck a corner.
- Tried and undone: the repeated conversion at 0.35 V (434 clocks) in place of 0.75 V (598 clocks). The
  clean-clone CI run of 0a18797 took 828 s, with the `adc` bench at 4,659 core-s and a longest corner of 641 s
  (36 %). The total clocks of a corner are the same either way, because the 0.75 V run converts once when the
  0.35 V run converts twice, so the move only shortened the longest deck. It also weakened the case: a
  repeated low input has a small kick at the ramp gate, while a repeated 0.75 V conversion has the reset of the
  full ramp and a large kick together (0.414 mV on `vrs` at slow_cold in the run of 4efe716, against 0.258 mV
  with the 0.35 V repeat). The repeat is back at 0.75 V.

## Model decks drew other mismatch than the conversions

- In the same CI run, `model_agreement` failed in mismatch samples 2 and 3 (2.25 and 2.19 LSB): every circuit code
  was two above the ceiling of its own trip level, while the model's codes followed its level. The latch and
  preamp decks instantiated the bias, the sampler and the comparator on their own, so the kit's mismatch drew
  other values for the comparator than in the conversion decks. The latch deck gave -3.33 mV at sample 3 where
  the conversion's comparator trips near +0.3 mV.
- Fixed: both decks now use the analog top itself, with its instances in its own order and only the sampler's
  ramp input and the comparator's input brought out (`adc_model::open_top` derives it from `spice/hipramp.spice`
  and fails if that file no longer matches). The latch deck then gave +0.31 mV at sample 3 (hand run of the
  deck on that sample's header).

## vrs at the count start after a full frame

- With the fixed 285-clock frame, the second 0.75 V conversion follows a ramp that ran its whole count, and `vrs`
  sat 0.414 mV low 1 ns before its count started at slow_cold, against 0.347 mV before the frame was fixed
  (clean-clone CI runs of 4efe716 and 10339e4 against that of 4301931). The codes did not move: 202 for both
  conversions at slow_cold. `vrs_settle` was already missed and out of reach, and its pending row now gives
  0.414 mV.

## Where a conversion's time goes

- On a second machine of the same kind the `adc` bench took 6,018 core-s, 0.413 s a simulated clock, and its
  longest corner 829 s, 46 % of its 30-minute time-out, over the 40 % rule (clean-clone `.ci/run` of 1e8894d).
- Profile of the 0.86 V deck at tt cut at 3 us (150 clocks: the hold-off and the first 50 counts), run alone with
  ngspice's `rusage all` (extracted core, `klu method=trap reltol=1e-4`): 8,710 accepted and 1,104 rejected time
  points, 32,812 Newton iterations (3.8 a point), 1,143 equations, and 55.6 of the 64.3 s in loading the
  devices. The flattened deck holds 280 PSP transistors, 884 capacitors and 31 resistors, so an iteration costs
  about 1.7 ms and every transistor about 6 us of it, whatever it does. About 100 of the transistors are static
  logic (the trim, power-down and control inverters and the controller's six output buffers).
- Where the points fall, from the time points of the same deck against the clock phase: in the hold-off, where
  the latch is gated, 46 a clock, of which 12 fall in the nanosecond after each rising clock edge and 15 after
  each falling one, and 17 are the 1 ns largest step in the quiet stretches. In the count, 74 a clock: 25 and
  27 in the nanosecond after each edge and the same 17. Each clock corner is a breakpoint, after which ngspice
  restarts the step at a tenth of the last one and doubles it back up (about 13 points an edge), and the latch's
  regeneration and precharge add about 13 more to each edge. The controller's output changes and bridge events
  add almost nothing (2 points a clock at the controller's 1 ns output delay).
- Tried on the same deck and not taken: `abstol=1e-11`, `vntol=1e-5` or both changed the iterations by under 3 %;
  gear integration took 16 % more points and 39 % more time; a clock made as a sine through a kit buffer (no
  breakpoints) took three times the iterations and stopped with 'Timestep too small' at 2.73 us; a largest step
  of 5 ns cut the points by 18 % and the time by 6 % over 3 us, and the whole 0.86 V deck then stopped with
  'Timestep too small' at 4.73 us in the count; 2 ns ran the whole deck 7 % faster with the same code, but at
  the edge of the d_cosim cuts that stopped the 5 ns run, so the step stays at 1 ns.

## vrs at the count start, mended by the reset hold

- The three attempts at `vrs_settle` (above, and `doc/attempts/`) turned the hold capacitor, which the bias
  start-up bounds. A probe of the repeated 0.75 V conversion at slow_cold (the `adc` bench's deck with `vrs`, `vg`
  and the op-amp's tail written out, extracted core) shows the whole kick. When the ramp gate closes, `vg` jumps
  by 53 mV and the tail by 28 mV, and `vrs` rises by 7 mV through the pair's gate capacitance. The integrator in
  reset brings `vg` back within 8 ns, and then on to a level 3 mV below its level before the gate, where it
  creeps for a few hundred ns. `vrs` follows that creep: relative to its level before the gate it was -0.21 mV
  39 ns after the gate (when the count started), -0.36 mV at 80 ns, -0.21 mV at 180 ns and -0.06 mV at 300 ns in
  the first conversion, and 0.1 to 0.3 mV lower in the second, which starts from the reset kick of a full
  ramp. So one or two more clocks would have made it worse, and the kick decays only with the divider's
  time constant.
- Taken: the controller keeps the integrator in reset for 13 clocks in the ramp-gate phase (`RAMP_CLOCKS`), with
  the latch clear still high, so the count starts 14 clocks (280 ns) after the ramp gate closes instead of two.
  The first code then comes 100 + code clocks after `pd` falls (at most 355 clocks, 7.10 us) and the repeated
  frame is 297 clocks (168.4 kS/s). `vrs_settle` fell from 0.262 and 0.414 mV to 0.016 and 0.015 mV at tt and
  slow_cold (`signoff sim signoff/hipramp.toml adc --corner tt` and `--corner slow_cold`, extracted core), and the
  dip after each release from 0.55 to 0.33 mV. The codes at slow_cold did not move. At tt 0.55 V moved from
  126 to 127 and 0.85 V from 242 to 243, because the ramp now starts from a settled `vg`, and `err_max_lsb`
  rose from 0.554 to 0.736 LSB.
- Taken, at the decks around the conversions rather than at a conversion's points:
  - The trim decks stop just past 0.85 V and let the step grow to 20 ns on the straight ramp (15.5 to 3.0 CPU-s
    a deck, crossings within 2 ps). The latch deck stops at its decision (73 to 45 CPU-s, the same threshold and
    delay). The model's ramp deck holds the clock low, because with `clr` high the comparator's clock gate is
    closed, and takes a 1 ns step as the conversions do (76 to 28 CPU-s). At a 5 ns step without the clock the
    top plate's pedestal moved by 0.06 mV and the start delay by 0.2 ns, so the 1 ns step stays.
  - At the trim conditions themselves (tt and its samples) the design code's corner deck repeated the trim deck
    and is no longer run.
  - Each conversion stops 7 ns after its last `valid` strobe, seen by `stop when` through a bench RC on `valid`,
    where it ran 12 (then 8) clocks past an expected code and ran again at full length when no code came.
  - A mismatch sample judges only its codes (`codes_mismatch`) and its 0.86 V trip, so it runs neither the model
    decks nor the Icarus records (about 250 CPU-s a sample). The model's agreement, DNL and SNDR are judged at
    the corners.
  - The 0.86 V case, which gives `trip_086` and the longest wake-up, runs in a `window` bench of its own (its
    trim search costs about 10 CPU-s), so the `adc` bench's longest corner is shorter.
  - The model bench updates the input only while the input switch tracks it (about 20 % of the Icarus time).
- `signoff sim signoff/hipramp.toml adc window --corner tt --samples 2 -j 4` on a machine that also ran the op-amp
  sizing (extracted core): the `adc` bench took 942 CPU-s at tt (1,193 before, with the 0.86 V deck) and 727
  and 732 in the two samples, and the `window` bench 168 to 205 CPU-s a run. The seconds a simulated clock of the
  conversions stayed at 0.45 to 0.55 on that loaded machine.

## Folded first stage of the op-amp

- Cause: the NMOS mirror load of the first stage had its gates on its own drain, so the load and its cascode
  shared one NMOS Vgs (0.278 V at fast_hot) for two saturation voltages of 0.17 to 0.18 V each, and `out1`
  sat at the Vgs of the NMOS driver, which left the same room on the other side. No sizing of that stage gives
  both devices their margin (the entry above).
- Taken: the pair folds into two NMOS sinks whose gates come from a stacked bias (a sink finger as a diode under
  a cascode replica at three times the cascode density, fed 1 uA from `pbias`), NMOS cascodes carry the signal
  up to a PMOS mirror, and a PMOS common-source driver with an NMOS sink on `ib` drives the output. The sinks'
  drains sit at 0.25 to 0.33 V, low enough for the pair and above the sinks' own vdss, and the PMOS threshold,
  about 0.1 V above the NMOS one at fast_hot, holds the mirror load and the driver's Vgs apart. The mirror
  and the driver's gates are clamped to `vsw` in power-down, so no clamp opens a path around the header.
- The sinks were first mirrored from `ib`. The tail comes from `pbias` through `xnb1`, whose drain sits at
  0.6 to 1 V while the sinks sit at 0.2 to 0.37 V, so with the kit's short NMOS Early voltage the mirror current
  ran from 1.3 uA at fast_hot to 3.6 uA at slow_cold (hand runs of the sizing bench). Fed from `pbias` like the
  tail, it runs from 1.7 to 2.7 uA.
- The driver was first four fingers of 24 um. At fast_hot the kit's PMOS threshold rises from 0.288 V at 12 um
  a finger to 0.362 V at 24 um (a diode-connected device at 1 uA/um, hand deck), so the wide fingers held
  `out1` 75 mV lower than narrow ones would, and the mirror's margin rested on that. The driver is now eight
  fingers of 12 um, the largest that the sizing problem allows, and the NMOS cascodes two fingers of 6 um, so
  the drawn op-amp stays as tall as before (97.5 um).
- Sizing: a first `make size` from the hand-sized point, with the compensation of the earlier sizes, was stopped
  after 55 of its 300 evaluations, because at about 52 s each the whole run would have taken 4.3 hours. Its best
  point (evaluation 50, cost 0.036) was recovered by feeding the logged costs back through the deterministic
  simplex, and checked on the bench (the same figures). It is the start of the recorded run (`tclsh sizing/size.tcl
  --workers 3 --evaluations 25 --speedup-evaluations 4`, `doc/sizing.md`), which moved only `l_src` (0.80 to 1.03
  um) and ended at cost 0.035: `swing_high` 0.9497 V at slow_cold against its 0.95 V goal and 0.93 V limit.
- Figures, sizing bench on the schematic (tt, slow_cold, fast_hot): gain 73.6, 75.2 and 69.1 dB; phase margin
  81.6, 88.9 and 72.1 deg; reset crossing 6.75, 6.08 and 7.15 MHz; op-amp current 24.2 uA at tt (26.7 uA
  before); smallest vds - vdss 127.8 mV (`xno`, 0.25 V), 114.7 mV (`xpo`, 0.85 V) and 86.6 mV (`xplb`, 0.25 V).
- Figures on the extracted core (tt, slow_cold, fast_hot), each from `signoff sim signoff/hipramp.toml BENCH
  --corner tt,slow_cold,fast_hot -j 3` with the bench named: `opamp_saturation` 127.8, 114.7 and 86.7 mV
  (`saturation`); `integrator_pm` 76.3, 84.2 and 65.8 deg (`loop`); `ramp_linearity` 0.094, 0.077 and 0.167 mV
  (`ramp`); `pd_current` 1.23, 0.10 and 25.8 nA (`pd`); `dac_loop_settle` 176, 333 and 252 ns with no overshoot
  (`dac_step`). `signoff run signoff/ramp_core.toml` gave SIGNOFF PASS with zero DRC errors, an LVS match, the
  planted layout fault caught and `core_pm` 75.1, 83.0 and 64.6 deg. The drawn core measures 144 x 145 um.
- Cost: the reset from the top of the ramp settles to 1 mV in 421, 513 and 347 ns against 368, 455 and 302 ns
  before (`reset_settle_ns` of the `ramp` bench, extracted cores of the folded stage and of 566b2dc). The output
  falls at the first stage's slew rate, the sink current into a Miller capacitor of 0.84 pF (0.75 pF before). About
  40 % more current in the driver's sink left it unchanged, and about a third more tail and sink current in the
  first stage took 45 ns off at slow_cold for 4 uA and 2 dB of gain (hand runs of the `ramp` deck on the
  schematic), so that was not taken. `vrs` at the count start stays as it was (-0.30, -0.24 and -0.39 mV against
  -0.33, -0.26 and -0.41 mV), and the kick on `vrs` at the reset is smaller (24.9, 13.5 and 39.1 mV against 29.5,
  15.9 and 45.5 mV) with the smaller pair. The conversion rows were not run here.

## Bench runs over 40 % of their time-out on a loaded CI machine

- The first clean-clone `.ci/run` with the changes above (commit 2683c86, on a machine that ran the conversions
  at 0.54 s a simulated clock, against 0.315 s on the machine of the run of 994c314) gave SIGNOFF PASS on both
  configurations, but the time table failed: the `adc` bench's longest run took 870 s of its 1,800 s (48 %). Its
  runs started together with two workers each, so 12 to 18 ngspice shared eight cores, the repeated 0.75 V deck
  (364 CPU-s) took 615 s of wall time, and the corners also waited about 90 s for the latch deck before their
  conversions started.
- Taken in the second run (commit 32e1546): the conversions no longer wait for the latch deck (the top plate's
  crossing of the latch threshold is interpolated between its crossings of -0.5 and +0.5 mV), and three workers.
  The `adc` runs then spanned 767 to 784 s (44 %), and the `pd` bench, which shared the cores with eighteen
  ngspice, 249 s of its 600 s (42 %), so the table failed again. The CPU time of the same `pd` decks rose from 471
  to 668 core-s with the load, so this machine's cores slow each other down.
- Taken: the mismatch samples convert each input once (the repeated conversion stays at the three corners), and
  CI runs three bench runs at a time (`signoff run -j 3`), so a conversion bench's three ngspice and the other
  runs fit the eight cores.

## Output holds that leaked a quarter of the sleep budget

- The first holds were a clocked-inverter latch with a NOR output that took `rst_n` in every bit. At fast_hot,
  1.32 V and 80 C, eight of them with their strobe gates drew 7.3 nA with code 0 held and 5.4 nA with code 255
  (scratch deck of the `output_hold` block alone), where the sleep budget left about 15 nA for the header, the
  preset and the holds together.
- Cause: a single minimum NMOS that sits off across `vddd` leaks 0.43 nA at fast_hot, whatever its width from 0.15
  to 0.3 um, and a longer one leaks more (4.7 nA at W 0.15 um, L 0.5 um), because of the halo implant. A stack of two
  minimum NMOS leaks 0.13 nA and of three 0.08 nA. Every bit had four such paths.
- Taken: the clear moves out of the bits (while `rst_n` is low the holds load the controller's cleared code
  register, or 0 V from the clamped rail), each output is a plain inverter with a stacked NMOS, the input stage and
  the keeper use 1 um PMOS, and the keeper's NMOS is a stack of three. The holds then drew 6.4 nA in the macro at
  fast_hot (`benches/blocks/sleep_split.sp`), and the header was cut from 60 to 40 um (12 to 8 nA off).

## Sleep current read through a slow sense filter

- The first macro sleep deck measured each supply as the drop over 10 kOhm with 100 pF, averaged over the second
  microsecond, as the `pd` deck does. It read 52.9 nA from `vddd` at fast_hot, where the blocks alone drew 21.6 nA.
- Cause: the `rst_n` pulse that clears the holds at 10 ns draws a little charge from the filter capacitor, and the
  1 us time constant had not let it decay. A charge of 0.13 pC reads as about 30 nA in that window.
- Taken: 10 pF, a 100 ns time constant, averaged from 1 us on. The same deck then read 16.3 nA from `vddd`.

## Macro benches slower than a conversion

- A macro deck holds the controller's gate netlist (245 kit cells, 2,376 transistors) beside the analog top's
  280, so an iteration costs about 19 ms against 1.7 ms for the analog top alone.
- The first sleep deck ran 2 us with a 50 MHz clock into the macro: 254 CPU-s at fast_hot, 128 iterations a clock
  edge. With the clock stopped the same deck took 34 s. Taken: the macro's sleep current is read with the clock
  stopped, as a hub stops it while the whole macro sleeps, and the sleep and the `vddd`-off reading share one
  transient. The analog's own `pd_current` keeps the running clock.
- The first wake bench ran five decks of 200 ns and took 135 to 200 s each at tt, about 1 s a simulated ns, with
  55 to 100 time points at every clock edge, falling edges included. Taken: each run ends a few ns after the edge
  that brings SAMPLE (80 to 100 ns), the clock starts at 30 ns, KLU solves the matrix, and the forced state of
  `pd_sync` alone is not run on its own, because both other forced runs start with `pd_sync` at 00.
- Tried and not taken: the trapezoidal rule (a third fewer points) stopped the power-up run at slow_cold with
  'Timestep too small' as the rail came up; `reltol=1e-3` stopped the same way at tt; a stand-in for the analog
  top with capacitors on its inputs saved 15 %; a relative tolerance of 3e-5 ran 101 s where 1e-4 stopped.

## Rail-good term released at half a rail

- The first preset released the controller as soon as the switched rail passed the trip of a skewed inverter, at
  55 % of `vddd` at slow_cold (0.59 V), 57 % at tt and 61 % at fast_hot (DC sweep of the detector). In the `wake`
  bench at slow_cold, `pd_a` and the controls were still below half of `vddd` at that instant, because the
  controller's output buffers lag a rail that low, so the run failed its checks in all four cases.
- Cause: an inverter that senses the rail from `vddd` cannot trip much above `vddd` less the PMOS threshold, and a
  weaker NMOS that would move it up leaks more when it is long.
- Taken: a release delay after the detector, a 6 um PMOS charging a 27 fF MOS capacitor, which holds the release
  14 to 21 ns after the trip (scratch deck of the `rail_good` block on a rail rising with a 5 ns time constant),
  while a low rail resets it at once.
- The wake runs then stopped with 'Timestep too small' where the rail term fell, at slow_cold in the power-up run
  and at tt in a forced run, with ngspice naming the bias's `pd_b` (and `pd_analog` with the analog replaced by
  capacitors), although no node of the power-down path moved. Taken: every node of the wake decks gets 10 GOhm
  to ground and the largest step is 0.2 ns, which ran the failing deck in 85 s.

## Configurations side by side in CI

- A clean-clone `.ci/run` of commit 823d518 ran the two configurations side by side, `signoff/hipramp.toml` with
  three bench runs at a time and `signoff/ramp_core.toml` with one. Both gave SIGNOFF PASS and the whole run took
  1,496 s, but the time table failed: the `loop` bench of `ramp_core.toml`, which simulates Magic's netlist of the
  core as extracted, took 247 s of its 600 s (41 %) while up to nine ngspice of the converter's benches shared the
  eight cores, against 434 core-s for its three runs.
- Taken: the configurations run one after the other again, each with three bench runs at a time.

## Comparator offset and decision time after drawing

- The first drawing of the comparator passed DRC and LVS, but the decision bench on its extraction found no high
  decision at +0.2 mV. A threshold scan (the top plate rising 6 mV in 4 us, one decision every 40 ns) put the
  extracted comparator's threshold 0.270, 0.216 and 0.518 mV above `vref` at tt, slow_cold and fast_hot, against
  -0.005 to +0.023 mV on the schematic.
- Cause, found by adding capacitors to scratch copies of the extracted netlist: each fF of imbalance on the latch
  nodes moves the threshold by about 1.1 mV (`x_set`, `x_keep`) to 1.6 mV (`dp`, `dn`) at fast_hot, and each fF of
  imbalanced coupling to `clk_on` by about 3 mV. The preamp's outputs and the input pair's junctions hardly
  matter. `x_set` had 0.88 fF more coupling to `pd_n`, 0.50 fF more to `q_n` and 0.12 fF more to `clk_on` than
  `x_keep`, and `pd` and `pd_n`, though static, are driven unlike each other, so mirrored buses of the two still
  pushed the latch nodes differently.
- Four layout attempts, each a rebuild and a scan at the three corners: the input pair as A A B B B B A A with the
  latch tail split at both ends (+0.508 / +0.418 / +0.513 mV); track orders that read the same from both ends,
  with supply shields (-0.033 / +0.178 / -0.145 mV); each pair on two neighbouring tracks between shields
  (-0.034 / +0.126 / -0.211 mV); `pd` and `pd_n` moved to the logic buses and `vssa` shields beside the latch
  node buses (-0.094 / +0.005 / -0.089 mV), which is the drawing kept.
- The shields and the matched track lengths raised `x_set` and `x_keep` to 28.7 fF each, with 6.7 fF between
  them, so the decision at 0.2 mV overdrive took 8.50 ns at slow_cold against 8 ns (2.18 ns on the schematic).
- Taken: the latch's input pair, cross-coupled NMOS and cross-coupled PMOS at 2 um where they were 1 um, with the
  tail switch unchanged, so its leakage in power-down stays. The layout script reads the sizes from the netlist,
  so the drawing follows. The decision then takes 5.98 ns at slow_cold on the extracted comparator, and the
  threshold stays within 0.1 mV of `vref` at every corner (scratch copy of the tree, `signoff sim
  signoff/comparator.toml comparator`). Doubling the tail switch as well gained only 0.3 ns.
- The decision bench now finds the comparator's own threshold first and decides 0.2 mV either side of it, because
  overdrive is the distance from the threshold, and prints the threshold's distance from `vref` as `offset_mv`.

## Configurations packed onto the cores

- The review's clean clone ran its 163.5 CPU-minutes in 39.3 minutes, 4.2 cores busy of 8, because the
  configurations ran one after another with three bench runs at a time, and a configuration's short benches and
  fault reruns waited for its long ones. In the clean clone of 50a9a20 the `wake` bench's four decks also ran one
  after another (393 s at slow_cold), and its rows came last among the converter's, so its runs started 14
  minutes in.
- A fluid model of signoff's run order (runs start in the order of the rows as cores free up) with the run times
  of the clean clone of 50a9a20 gave 1,263 s for the converter's configuration as it was run, and 872 s with four
  runs at a time, two ngspice a conversion and wake-up run and the `wake` rows first among the project's own.
- Taken: `.ci/run` takes the cores from `nproc`, runs the configuration with the most bench minutes
  (`tools/ci_plan.tcl`) in one lane and the others one after another in a second lane, one run at a time. The
  `wake` bench runs its four decks through the deck pool that the conversion bench used (`tools/decks.tcl`), two
  at a time and the longest first: 225 s at slow_cold where it took 393 s. The time table adds the fault reruns,
  each configuration's time, the benches' core-minutes against the 150 core-minute budget and the cores kept
  busy, from the CPU time of every process that the run waited for.
- Half of the cores as the converter's runs at once (clean clone of 7e38c03, `-j 4`, two workers): 1,448 s in
  all, 5.1 cores busy on average, 127.2 core-minutes of benches. The `adc` bench's longest run took 449 s (25 % of
  30 minutes) and the ramp core's `loop` bench 155 s (26 % of 10 minutes).
- Three quarters of the cores (clean clone of 00797be, `-j 6`): 1,386 s in all and 5.7 cores busy, but twelve
  ngspice of the six conversion runs shared eight cores at the start, so the `adc` bench's longest run took 638 s
  (35 %), the benches took 143.7 core-minutes where they took 127.2, and the ramp core's `loop` bench, beside them
  in the second lane, took 302 s of its 600 s (50 %), which fails the time table.
- Kept: half of the cores. The clean clone of dfea039, with these settings, took 1,577 s in all, kept 4.9 cores
  busy and spent 134.2 core-minutes on its benches, the highest share of a time-out being the `pd` rerun of the
  planted `comparator_no_foot` fault (198 s of 600 s, 33 %). The two runs with half of the cores, on the same
  circuit, differ by 9 % in wall time with the same figures. Packing costs no core time, since every deck still
  runs once, but a loaded machine stretches each run and adds CPU time, as the three-quarter run showed. Against
  the clean clone of 50a9a20 (1,613 s, with only the ramp core drawn), the drawn bias, sampler and comparator made
  the conversions dearer: the `adc` bench took 3,733 core-s at 0.418 s a simulated clock where it took 2,971
  core-s at 0.327 s.
  A clean clone of de0558c, with the same code and the same figures, took 1,597 s with 5.3 cores busy, but ran
  the conversions at 0.500 s a clock, so its benches took 146.6 core-minutes of the 150 and its `adc` bench 4,459
  core-s.

## Power-down bench rerun over 40 % of its time-out

- A clean-clone `.ci/run` of 9d1018b on another machine of this kind failed the time table: the `pd` bench's rerun
  for the planted `comparator_no_foot` fault took 259 s of its 600 s (43 %), and the benches took 158.0
  core-minutes against the 150 budget. Each `pd` run simulated 3 us twice, 300 clocks at about 56 time points a
  clock, so that the 1 us time constant of its 100 pF filter could settle before the window from 2 to 3 us. It had
  not settled: the bench read 0.85 nA at tt where the converter drew 1.13 to 1.15 nA, and -0.21 nA at slow_cold
  (scratch runs of the deck to 3 us with 10 pF, the capacitor's charge taken out of each half microsecond).
- Taken: 10 pF, a 1.01 us run, and the current over 0.505 to 1.005 us as the charge through the sense resistor less
  the charge put into the capacitor. The `sleep` deck, whose clock is stopped, takes steps of up to 50 ns where it
  took 10 ns; its figures moved by at most 0.02 nA. In the clean clone of 820222c the `pd` bench took 148 core-s
  and its fault rerun 141 (longest run 58 s, 10 %), the `sleep` bench 120 and its rerun for
  `pd_gate_controller_only` 186, and all benches 143.1 core-minutes.
- The clean clone of e43db74, with the same benches, took 167.3 core-minutes with the conversions at 0.634 s a
  simulated clock, and the ramp core's `loop` run 220 s of its 600 s (37 %). Taken: the `sleep` and `loop` decks
  solve with KLU, which gave the same figures to the digits shown at every corner and took 28 against 43 CPU-s
  (`sleep` at fast_hot) and 80 against 104 (`loop` at slow_cold on the extracted core alone). The `pd` deck keeps
  ngspice's default solver: at slow_cold, with the controls 50 mV low, KLU found another operating point for the
  nodes that only leakage holds in power-down and read 0.096 nA where the default solver reads 1.100 nA.
