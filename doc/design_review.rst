Design review of the plan
=========================

The plan was read against the specification by reviewers who had no part in it, working concrete cases by hand.
Each row gives the failing case, its severity, the fix taken into the design and the test or run that covers it.
A row whose cover is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A count size of 2.45 mV with the ramp starting at 0.224 V lets 0.85 V run past count 255, so the upper
       calibration point never trips.
     - Serious
     - The trim search takes the first code whose count size is at least 2.56 mV. A missing trip gives code 255.
     - ``adc`` bench prints the 0.85 V code and the chosen count size, and the ``window`` bench's 0.86 V conversion
       (rows ``trip_086`` and ``trip_086_mismatch``).
   * - A stale comparator decision (from sampling or the previous conversion) is read at count 0, so every code is 0.
     - Serious
     - The output latch is cleared while the ramp gate turns on, the clear ends a clock before the reset is
       released, and the controller reads ``cmp`` only after the clear.
     - ``logic`` bench cases of a stale decision forced before the clear in a first and in a repeated conversion,
       and the 0.25 V conversion.
   * - Tian's probe cannot be inserted into a flat extracted netlist, and ramp mode has no DC path.
     - Serious
     - The ramp core brings out ``amp_out``, ``ramp`` and ``vg``. The loop bench probes between ``amp_out`` and
       ``ramp`` and holds the ramp-mode operating point with a bench-only source and a large inductor.
     - ``loop`` bench in reset mode and at 0.25, 0.55 and 0.85 V.
   * - Model agreement on integer codes fails on a single code flip (one code is 1.09 to 1.15 LSB).
     - Serious
     - The figure compares trip levels before quantisation. The transistor trip also has to include the
       comparator threshold, its delay and the capture latency, and the figure fails when delivered codes differ
       by more than one.
     - ``adc`` bench ``model_err_max_lsb`` (row ``model_agreement``), and the tests of ``model_measure::agreement``.
   * - With ``vddd`` at 1.08 V and ``vdda`` at 1.32 V each ``vdda`` input inverter leaks about 10 nA.
     - Serious
     - ``vddd`` equals ``vdda`` within 50 mV.
     - ``pd`` bench prints ``current_split_na`` with every control 50 mV below ``vdda``, a row of the project's own
       configuration.
   * - Later conversions held the integrator reset 16 clocks against a 20-count settling time.
     - Moderate
     - 24 reset clocks in the repeat loop, and reset settling within 12 counts.
     - ``ramp`` bench ``reset_settle_ns``, and the second conversions of 0.75 and 0.85 V in the ``adc`` bench.
   * - The typical code budget left out the ramp gate drop and the op-amp gain variation.
     - Moderate
     - 0.3 mV at tt for every nonlinear term together.
     - ``ramp`` bench ``inl_mv`` at tt, and the ``adc`` bench errors.
   * - The CI budget left out fault reruns and characterisation.
     - Moderate
     - One conversion at most 60 s, 150 core-minutes in all.
     - CI prints the time of each bench from the sign-off run folders.
   * - The hold-off had four clocks of margin at slow_cold.
     - Moderate
     - 80 hold-off clocks, so the first code came at most 343 clocks after ``pd`` falls, and 355 clocks (7.10 us)
       since the integrator is held in reset 14 clocks after the ramp gate (see the ``vrs`` row below).
     - ``adc`` bench ``wakeup_us``, and the ``bias`` bench.
   * - ``pd`` raised together with a stopped clock never reaches the synchroniser, so the analog stays on through
       the sleep, and a later release resumes a stale sequence.
     - Serious
     - ``pd`` (and ``rst_n`` low) presets the synchroniser asynchronously and resets the sequencer. The release
       stays synchronous.
     - ``logic`` bench cases of ``pd`` with the clock stopped and of the first code after the clock restarts.
   * - Trim searched again at each temperature hides a count size that drifts with temperature, although the trim
       pins are static.
     - Serious
     - The trim code is searched once a process corner and sample at 27 C and 1.2 V and held at the corner's
       temperature and supply. Held so, the first-cut DAC lost 0.85 V at slow_cold: its mirrors followed ``vdda``
       and its diode-connected reference sat below saturation when hot. The DAC reference now comes straight from
       the resistor current, and an amplifier holds the reference stack's drain at the legs' drain level.
     - ``adc`` bench prints ``count_trim_mv`` at the trim conditions, ``count_mv`` at the corner and
       ``count_drift_pct``, held within 4 % by the project row ``count_drift``.
   * - Only first conversions are run, so an error between first and later codes is calibrated away.
     - Moderate
     - The 0.75 V run continues to a second conversion, whose code counts in ``err_max_lsb``. On the fixed
       frame the first ramp runs its whole count before the second sample, so the tall ramp's reset and the
       large kick of a high input at the ramp gate are in the error together. The 0.85 V run converted twice
       as well, until its second conversion made the longest deck of the bench.
     - ``adc`` bench ``code2_0p75``.
   * - A fixed repeat frame that raises ``valid`` only at its end makes every first conversion run its full count,
       which takes the conversion bench past its CPU budget.
     - Serious
     - The code is captured and ``valid`` raised at the first trip (or count 255), and the frame then waits out
       the rest of the count before the next sample.
     - The ``adc`` bench's seconds a simulated clock in the CI time table, and the ``logic`` bench case of six
       frames with codes 20, 230, 100, 255, 0 and 37, whose sampling instants lie exactly one frame (297 clocks)
       apart.
   * - A switch control decoded from a binary state can glitch in gates between states: SETTLE to COUNT can pass
       through DONE and close the top and input switches at the start of the count.
     - Serious
     - Every analog control (``pd_a``, ``ramp_rst``, ``phi_top``, ``phi_in``, ``phi_ramp``, ``clr``) is a register
       loaded from the next state.
     - ``flow`` bench ``unregistered_controls`` on the routed gate netlist (row ``flow_registered_controls``).
   * - A bench whose longest run uses half its time-out on one machine times out on a machine 2.4 times slower.
     - Serious
     - Every bench's longest run stays under 40 % of its time-out. The conversion bench runs its decks in
       parallel, one ngspice a worker.
     - CI's bench time table prints each bench's longest run against its time-out and fails above 40 %.
   * - A ``vrs`` divider cut to 1.5 uA leaves ``vrs`` too slow to recover from the op-amp's kickback within the
       40 ns before the count.
     - Moderate
     - The divider takes at most 3 uA from ``vref`` (about 310 kOhm, so ``vrs`` sees 68 kOhm), and ``vrs`` must
       be back within 0.1 LSB as each count starts. The hold capacitor on ``vrs`` grew from 0.34 to 1.35 pF,
       because the kick of the op-amp's pair at the ramp gate's closing left 0.45 mV at 0.85 V with the smaller one.
       On the extracted core ``vrs`` was still up to 0.41 mV low at slow_cold, because the integrator had not
       finished settling the ramp-gate step two clocks later and ``vrs`` follows the pair's tail. The integrator
       now stays in reset 14 clocks after the ramp gate, and ``vrs`` is back within 0.02 mV.
     - ``bias`` bench ``i_vref_ua`` (row ``vref_current``), ``adc`` bench ``vrs_settle_mv`` over every first
       and repeated conversion (row ``vrs_settle``) and ``window`` bench ``vrs_settle_mv`` (row ``vrs_settle_086``).
   * - Core-seconds counted as a bench's wall-clock span hide the decks that a bench runs in parallel.
     - Moderate
     - Core-seconds are the sum of every ngspice run's own CPU time, which the conversion bench records for each
       run in ``runs.tsv``.
     - CI's bench time table.
   * - The DAC reference amplifier and the bias's resistor-current loop are feedback amplifiers with no stability
       run.
     - Moderate
     - Each gets a small-step run at every corner, because neither loop can be opened at a pin.
     - ``dac_step`` bench (2 mV on ``vrs``, rows ``dac_loop_overshoot`` and ``dac_loop_settle``) and
       ``bias_step`` bench (20 mV on ``vref``, rows ``bias_loop_overshoot`` and ``bias_loop_settle``).

Operating points of the built circuit
-------------------------------------

These rows come from reading the operating points of the circuit as built (extracted core, with the bias, the
sampler and the comparator as schematics) at the three corners, not from the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At fast_hot the op-amp's first-stage cascodes ``xnca`` and ``xncb`` are in triode (vds 0.07 V against a
       vdss of 0.17 V), because the loads' gates on ``d_a`` leave one NMOS Vgs (0.28 V) for two saturation
       voltages (0.35 V). At slow_cold the loads keep only 4 mV.
     - Minor
     - No cascode bias or cascode width closed the 48 to 68 mV shortfall at fast_hot. The first stage is now a
       folded cascode into NMOS sinks with fixed gates and a PMOS mirror, with a PMOS output stage, sized again
       with the saturation margin in the sizing problem and drawn again.
     - Row ``opamp_saturation`` (``saturation`` bench, extracted core, every corner), the sizing record, and
       ``integrator_pm`` and ``core_pm``.

Review of the plan beyond the specification
-------------------------------------------

The plan gained three steps beyond the specification: bench time, repairs and a macro that sleeps; the other
blocks drawn and the hard macro; a 10-bit and a single-shot mode. These rows come from that review and from a
measurement of the controller's sleep current. A row whose part is not built yet names its key in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 10-bit mode made by a quarter of the DAC current moves the DAC reference loop's zero into the right
       half-plane near its 2 MHz crossover and lowers its second pole fourfold.
     - Serious
     - The 10-bit mode switches three more ``Cr`` units onto the integrator and keeps the DAC current, so the
       reference loop is unchanged.
     - Not built yet (``mode_10bit`` in ``signoff/pending``): the integrator's phase margin in that mode at every
       corner.
   * - With a quarter of the ramp current, the virtual ground's 7 nA leak at fast_hot becomes a 10.5 % count drift.
     - Serious
     - As above, the DAC current stays, so the leak keeps its share.
     - Not built yet (``mode_10bit``): a 10-bit count-drift row within 4 % at every corner.
   * - The op-amp's first-stage load and cascode share one load Vgs (0.278 V at fast_hot against 0.345 V of
       saturation voltages), so no sizing of that stage gives both devices their margin.
     - Serious
     - A new first stage whose amplifying devices can each keep 50 mV of ``vds - vdss``, sized again with the
       margin in the sizing problem, and drawn again.
     - Row ``opamp_saturation`` on the extracted core at every corner, with ``integrator_pm`` and ``core_pm``.
   * - The 10-bit records and transistor runs added to today's conversion bench exceed the CI budget.
     - Serious
     - The conversion bench's own core-seconds come down first. The 10-bit transistor runs get a bench of their
       own at tt, and the model's long 10-bit records run as a make target outside CI.
     - CI's bench time table (the ``adc`` bench's core-seconds and longest run); the 10-bit parts are not built
       yet (``mode_10bit``).
   * - DRC of the hard macro and each block's own LVS miss a swapped or open control between the controller and
       the analog top.
     - Serious
     - The macro's configuration runs LVS against the analog top's netlist with the flow's final gate netlist.
     - Not built yet (``hipramp_macro`` in ``signoff/pending``).
   * - The analog top's wire-estimate capacitors are ideal elements, which fail its LVS.
     - Moderate
     - The estimates move to a file that only the decks of ``signoff/hipramp.toml`` include.
     - Not built yet (``hipramp_top``): the LVS of the drawn analog top.
   * - Configurations of the comparator, the sampler and the macro had no locked limits file of their name.
     - Moderate
     - Their limits files are locked with the kind, the kit and the corners only, and each block's row is the
       project's own.
     - The ``lock`` check of ``signoff run`` on ``signoff/bias.toml``, ``signoff/comparator.toml`` and
       ``signoff/sampler.toml``, each of which includes the locked file of its name, passed in the clean-clone
       ``.ci/run`` of dfea039. ``hipramp_top.toml`` and ``hipramp_macro.toml`` are not built yet (``hipramp_top``,
       ``hipramp_macro``).
   * - A comparator row at 0.5 mV overdrive passes a comparator that regressed below the 0.48 mV that a 10-bit count
       moves the top plate.
     - Moderate
     - The comparator's block row decides 0.2 mV overdrive within 8 ns at slow_cold. The bench finds the
       comparator's own threshold first, because the drawn comparator's threshold sits up to 0.1 mV from
       ``vref``.
     - Row ``decision_0p2mv`` of ``signoff/comparator.toml`` (``comparator`` bench, extracted comparator, every
       corner), met in the clean-clone ``.ci/run`` of dfea039 (5.98 ns at slow_cold).
   * - The controller's gate netlist draws 1.57 uA from ``vddd`` in sleep at fast_hot, against 25 nA for the whole
       analog.
     - Serious
     - A header switches the controller's supply off in power-down and a clamp holds the switched rail at 0 V. The
       analog takes its power-down from ``pd`` and from the rail term as well as from ``pd_a``, the controller is
       held in sleep until its supply is back, and ``code`` and ``valid`` are held on the unswitched ``vddd``.
     - ``sleep`` bench on ``spice/hipramp_macro.spice`` (rows ``macro_sleep_current``, ``sleep_holds`` and
       ``vddd_off_current``) at every corner, the ``wake`` bench (row ``wake_sequence``), and the planted fault
       ``pd_gate_controller_only`` caught by ``vddd_off_current``, all met in the clean-clone ``.ci/run`` of
       50a9a20 (44.27 nA and 27.68 nA at fast_hot).
   * - The macro's LVS shorts ``vssa`` to ``vssd`` through the substrate, because the kit's cells and the analog tie
       one substrate, and the header, the holds and the ``pd`` gating are in no netlist.
     - Serious
     - ``vssa`` and ``vssd`` are two pins of one net, joined at one strap beside the analog ground, and the datasheet
       says so. ``spice/hipramp_macro.spice`` holds the analog top, the power-down gate, the header, the preset,
       the holds and the controller's gate netlist as kit-cell calls on the switched rail, which ``make gates``
       converts from the flow's final netlist.
     - The ``sleep`` and ``wake`` benches run on that netlist in the clean-clone ``.ci/run`` of 50a9a20. The
       macro's LVS is not built yet (``hipramp_macro`` in ``signoff/pending``).
   * - A header that fits the sleep limit is a few hundred ohms on, and the controller's flip-flops draw their clock
       edges' charge in about 0.2 ns, so the switched rail would droop by 0.3 to 0.6 V.
     - Serious
     - The header is 40 um at L 0.5 um, sized from its off current at fast_hot, and 19.2 pF of MOS capacitance sits
       on the switched rail, unpowered in sleep.
     - Row ``rail_droop`` (``wake`` bench, a count from 126 to 129, at every corner) and ``macro_sleep_current``,
       met in the clean-clone ``.ci/run`` of 50a9a20 (droop at most 3.61 %).
   * - Nothing holds the controller in sleep while its rail comes back, so its registers wake in an arbitrary state:
       ``pd_sync`` at 00 releases ``pd_a`` at once, COUNT at 200 raises ``valid`` with a random code, SAMPLE with a
       wait count of 3 cuts the hold-off to 4 clocks.
     - Serious
     - A rail-good term from the unswitched ``vddd`` (a skewed inverter on the switched rail and a release delay
       of 14 to 21 ns, all leakage-limited) presets the controller through its ``pd`` input until the rail is up.
     - Row ``wake_sequence`` (``wake`` bench) at every corner, from the simulator's own power-up and with the
       registers forced by ``.ic`` into COUNT at 200 and into SAMPLE with a wait count of 3, each with ``pd_sync``
       at 00, with no failed check in the clean-clone ``.ci/run`` of 50a9a20.

Review of the drawn blocks, the hard macro, the modes and the CI schedule
-------------------------------------------------------------------------

These rows come from the review of the plan's steps for the drawn blocks, the hard macro, the two modes and the
CI schedule, from a clean-clone run of 71c47d6 on a second machine of this kind, and, for the last row, from
runs of the output holds, the supply switch, the rail-good preset and the macro netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Magic's raw flat netlist of the analog top would cost about 2.2 s a clock (its repeated 0.75 V deck about
       74 % of the conversion bench's time-out), and the conversion bench's model decks build an open-loop top from
       the leaf subcircuits, which a flat netlist lacks.
     - Serious
     - The flat top signs off the merged netlist (``extracted``, made by ``tools/merge_extracted.tcl``, keeping
       all of Magic's capacitance), and the conversion bench gets a flat-top mode that converts only what
       ``codes_typical`` needs and runs no model decks.
     - Not built yet (``hipramp_top`` in ``signoff/pending``). The merge already serves the four drawn blocks
       of ``signoff/hipramp.toml`` (``make extract``).
   * - The review's clean clone used 9,384 core-seconds against the 150 core-minute budget, and packing the runs
       onto the cores moves wall time, not core time. A calibrated 10-bit code error on transistors would add
       about 2,165 core-seconds.
     - Serious
     - The time table prints the benches' core-minutes, fault reruns included, against the 150 core-minute
       budget, and a run over it stands in ``signoff/pending`` with its figures. The 10-bit mode keeps its long
       records out of CI.
     - The time table of the clean-clone ``.ci/run`` of 820222c: 143.1 core-minutes against 150, a margin smaller
       than the spread between turns of a machine of this kind (``ci_core_minutes`` in ``signoff/pending``). The
       10-bit parts are not built yet (``mode_10bit``).
   * - A single-shot mode that kept its code with the clock running would draw about 50 uA from ``vddd`` while
       it held the code.
     - Moderate
     - In single-shot mode the controller returns the whole macro to its sleep state after ``valid``, and the row
       reads ``vdda`` and ``vddd`` together 1 us after the code.
     - Not built yet (``single_shot`` in ``signoff/pending``).
   * - The 10-bit frame and first-code figures predate the 13 reset clocks after the ramp gate.
     - Moderate
     - The plan gives the 10-bit frame as 1,065 clocks (46.9 kS/s) and the first code within 1,123 clocks.
     - Not built yet (``mode_10bit``): the logic bench of the 10-bit frame.
   * - A Liberty view written from the controller has the controller's pins, not the macro's.
     - Moderate
     - The view is named after the macro, drops the internal pins, declares the static, analog and supply pins,
       and carries the output holds' arcs; a read-back compares its pins with the LEF's.
     - Not built yet (``hipramp_macro``).
   * - At ss, 80 C and 1.08 V, a crossing that no sign-off corner covers, 0.86 V trips at count 250, the limit of
       ``trip_086``, and its three fixed-seed samples trim to the bottom of the window and trip at 253 to 255.
     - Moderate
     - The drift of the count size and the trim's choice are mended at their cause, and the ``window`` bench's
       slow_cold run converts 0.86 V at 80 C as well, as the row ``trip_086_slow_hot``.
     - Not built yet (``trip_086_slow_hot`` in ``signoff/pending``).
   * - CI kept half of its cores idle: the configurations ran one after another, a configuration's short benches
       and fault reruns waited for its long ones, and a fixed ``-j 3`` with three workers would put nine ngspice
       on a two-core machine.
     - Moderate
     - ``.ci/run`` takes the core count from ``nproc``, runs the configuration with the most bench minutes with
       half of the cores as runs at once and two ngspice a conversion and wake-up run (one below four cores),
       and the other configurations beside it in a second lane. The ``wake`` rows come first among the project's
       own, and the ``wake`` bench runs its decks two at a time.
     - The time table of the clean-clone ``.ci/run`` of 820222c: 1,533 s in all on 8 cores, 5.4 cores busy on
       average, every bench's longest run under 40 % of its time-out (at most 29 %).
   * - The datasheet omitted the output pins' load and read instant, the power-up order of ``pd`` and ``rst_n``,
       and the leakage of ``vin`` and ``vref`` in power-down.
     - Moderate
     - The datasheet and README state all three.
     - No bench.
