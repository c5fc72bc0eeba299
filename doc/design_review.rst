Design review
=============

The plan was reviewed before design work, and a second review of the plan followed. The
schematic was then reviewed at every corner with mismatch, the changed plan of the threshold
core had its own review, and so did the change that added the reference check. Each finding below gives the failing case, its severity, the fix that
the design carries, and the bench or run that covers it. Where that bench belongs to a part that is not built yet, the
table says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C a detector trip near 1.31 V is crossed before the comparator decides on
       a step to 1.30 V. Decisions without headroom were ignored, so reset stayed released.
     - high
     - A loss of headroom asserts reset in every mode and clears both timers (``qualify``:
       ``ok`` low pulls ``hold`` high directly). The detector has about 40 mV of hysteresis.
     - ``brownout`` at every corner. The run with the detector trip moved to the top of its
       window at ss, -40 C is not made yet.
   * - R2
     - The threshold budget left out mirror, tap and resistor mismatch and the amplifier's
       gain, and reached about 101 mV against 75 mV.
     - high
     - Mirrors in strong inversion with 128 um2 each, a 1:24 pnp array of 25 separate
       devices, large precision resistors, and a two-stage amplifier sized for 60 dB at every corner.
     - ``threshold`` with 20 samples at each corner, and the DC gain that ``bandgap_loop``
       prints.
   * - R3
     - At ff, 125 C a low detector trip let the release timer start 5 us before the crossing,
       and release came 14.9 us after it.
     - high
     - Every raw "below" restarts the release timer (``rclr`` = NAND(en, ok, above)). The
       release delay is sized for 22 to 50 us.
     - ``ramp_10us`` at ff_hot (``release_delay_10us``).
   * - R4
     - Ramp benches timed the rising crossing from the comparator's flip, which follows a
       settling reference rather than the supply.
     - medium
     - Each ramp deck first finds the static rising threshold on a slow ramp, returns the
       supply to 0 V, then times the fast ramp from the supply's crossing of that level.
     - ``ramp_10us`` and ``ramp_1ms``, and the known-answer tests of ``tools/measure.py``.
   * - R5
     - With a detector trip below the reference's need at ss, -40 C, a low ``vref`` released
       reset 150 mV below the lowest falling threshold.
     - medium
     - The detector's falling trip at ss, -40 C is placed above the supply at which the
       reference, amplifier and comparator work (sized for 1.25 V), and ``vref`` is about
       0.35 V at low current density.
     - ``ramp_1ms`` at ss_cold. The run with the detector at the low end of its spread is
       not made yet.
   * - R6
     - At the 1.30 V floor of the brown-out step the amplifier and comparator had 20 mV of
       headroom at ss, -40 C, so a sagging ``vref`` could release the register.
     - medium
     - Every block is sized to work at 1.25 V at ss, -40 C. ``brownout`` holds 1.30 V for
       80 us, and a release during the hold fails the figure.
     - ``brownout`` at ss_cold.
   * - R7
     - At ff, 125 C the amplifier's input pair kept 0.05 V of source-drain voltage, and the
       loop settled with about 11 mV of offset.
     - medium
     - nfet_01v8_lvt loads of 12/6 and a 15/14 input pair.
     - ``bandgap_loop`` at ff_hot, which prints ``vsd_in_mv``.
   * - R8
     - At wake the rising tap was selected, so a starting reference could reset the register
       at 1.62 V, and a good wake gave the bench no edge to see.
     - medium
     - The tap follows the output latch: the falling tap while reset is released, the rising
       tap while it is asserted (see case 2 below). ``valid_us`` is the later of the end of
       the settle time and the last moment ``rst_n`` was not released.
     - ``wake`` at every corner, with a brown-out 25 us after ``en`` (``armed_response_us``).
   * - R9
     - The settle timer charges from the reference's bias, which starts from zero at ``en``,
       so sizing it at the final current lost about 4 us.
     - medium
     - The settle time is counted from ``en`` with the bias rise included.
     - ``wake`` and ``startup`` at ss_cold.
   * - R10
     - A load after 30 bits kept two old bits, matched the chip ID and even parity, and stored
       a calibration command without ``parity_error``.
     - medium
     - The register counts bits, accepts a load only after exactly 32, and sets
       ``parity_error`` otherwise. ``rst_n`` clears the count and the shift register.
     - The logic bench, with 30-bit and 33-bit frames and a reset in the middle of a frame.
       Not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The core can stick with its pnps off, ``vref`` near 0.09 V, when an amplifier offset
       of the wrong sign holds it there after the start-up has let go. Reset then releases at
       any supply above the detector's trip.
     - high
     - The start-up injects until the drop across R1 shows that the pnps conduct, and a copy
       of the core current keeps it from firing while the core runs.
     - Own row ``startup_vref_window``: ``startup`` with 5 mismatch samples at every corner,
       ``vref_v`` inside 0.30 to 0.40 V.
   * - S2
     - With the supply steady at 1.48 V, between the thresholds, a reference starting from
       zero let the comparator select the falling tap and release reset below the rising
       threshold.
     - high
     - The tap select is driven by the output latch (``fall`` from ``qualify``), not by the
       comparator. Only the ``threshold`` bench ties the select to the comparator.
     - Own row ``hold_between_thresholds``: ``between`` at tt, with ``en`` rising at 1.48 V and
       a 10 us ramp that stops at 1.48 V.
   * - S3
     - The edge that samples ``load`` was not defined against the 32nd bit, so a controller
       and the register could disagree by one edge and every command be refused.
     - medium
     - ``load`` is high on a separate 33rd ``sclk`` edge, which shifts and counts no bit and
       then clears the bit count. The datasheet states this timing.
     - The logic bench. Not built yet.

Review of the schematic
-----------------------

Each case was read from the whole sign-off run of the first schematic at every corner with
mismatch. The covering runs are those of the whole sign-off run of commit ebec0fa (``.ci/run``
in a fresh clone, the run that the README's results table names), on the extracted threshold
core where the table says so. ``bandgap_ramp``, which no row reads, was run alone at each corner
(design notes, "Reference").

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``threshold`` at ss_cold, sample 1: ``vref`` rang at about 700 kHz, +-15 mV, and the
       comparator decided "below" at 1.51 V. Four samples gave a hysteresis under 20 mV, down to
       -16.7 mV. ``bandgap_loop`` ran only the nominal devices (50.9 degrees at ss_cold).
     - high
     - A single-stage symmetric amplifier whose dominant pole is the mirror gates' own
       capacitance to the supply, with a tail from the core's mirror.
     - Own rows ``bandgap_stability_samples`` (``bandgap_loop``, 20 samples at every corner, at
       least 45 degrees) and ``vref_swing`` (``threshold``, 20 samples, at most 5 mV).
   * - V2
     - In seven samples the oscillation lifted ``vref`` to 0.376 to 0.491 V, so the rising
       threshold lay above the supply and the comparator never read "above".
     - high
     - The device that left its region is named in the design notes. The amplifier that replaced
       it keeps its pair and tail in saturation over the sweep.
     - ``threshold`` at every corner with 20 samples, every sample deciding.
   * - V3
     - The amplifier's tail followed VBE less a Vgs over a resistor and halved from ss_cold to
       ff_hot: 43.9 degrees and 32.6 us of start-up at ff_hot.
     - high
     - The tail is a leg of the core's mirror (M7 into a diode), so the crossover follows the
       core.
     - ``bandgap_stability``, ``bandgap_stability_samples`` and ``bandgap_startup`` at every
       corner.
   * - V4
     - The amplifier sensed the branch tops, not split-resistor taps.
     - high
     - The branch resistors are split (f = 0.571) and the pfet_01v8_lvt pair (100/20) senses the
       taps. The pair keeps about 0.3 V of drain room at ff, 125 C and works at 1.30 V at ss,
       -40 C. Both plates of the compensation capacitor follow the supply, so a step does not
       collapse the reference.
     - ``bandgap_ramp`` and ``brownout`` at every corner, and ``vsd_pair_mv`` in
       ``bandgap_loop``'s printout.
   * - V5
     - ``ramp_1ms`` at tt left the true solution at 780.83 us (0.686 V) with 4.46 mA out of the
       supply pin: the res_xhigh_po divider's second solution.
     - high
     - A minimum n+ junction on every node of the string bounds it to the junction's breakdown,
       so no segment reaches the zero of the model's voltage coefficient. Every bench that runs
       the monitor or its core refuses a run whose supply current leaves its range.
     - ``ramp_1ms`` at tt, ``wake`` and ``power_cycle`` at ss_cold, and the supply check in
       every such bench, ``threshold`` included.
   * - V6
     - ``fall_v`` had a sigma of 22 to 26 mV, from the reference, and was centred at 1.465 to
       1.487 V.
     - medium
     - The budget by group is in the design notes (11.7 mV at tt). The comparator's pair and the
       divider's segments have four times their area, and the divider is trimmed to centre the
       threshold on 1.46 V at tt.
     - ``threshold_budget`` at each corner, and ``threshold`` with 20 samples. The stretch row
       is met in every sample (1.428 to 1.488 V).
   * - V7
     - The five leaves of the threshold core were grids of labelled devices.
     - medium
     - ``bandgap``, ``bandgap_amp``, ``bandgap_startup``, ``divider`` and ``comparator`` are
       drawn with wires, with the reason for each size beside its device. The other four leaves
       (``supply_detector``, ``delay_timer``, ``qualify``, ``output_stage``) are drawn the same
       way, and every redrawing left the leaf's netlist unchanged.
     - Read in ``xschem/``; the netlists were compared with those before the redrawing.
   * - V8
     - ``power_cycle``'s assertion window had been moved, and ``threshold`` had no supply check.
     - low
     - The window is 180 to 184 us again, with its held window, and ``threshold`` checks the
       core's supply current.
     - ``power_cycle`` (``function_typical``, ``function``) and the tests of
       ``tools/measure.py``.

Review of the changed plan
--------------------------

The changed plan of the threshold core (the reference above, the compensated divider and the
larger comparator) was reviewed against the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 25 x 25 um tap capacitor gives a high-frequency tap ratio of 0.55 against 0.24, so a
       supply step inside the range (1.98 V to 1.62 V in 1 us) resets the chip.
     - high
     - The capacitor is 20 x 20 um with 1p41 segments, chosen from step runs at each corner with
       20 samples.
     - Own row ``supply_step_no_reset`` (``supply_step``, 20 samples at every corner).
   * - C2
     - The threshold was centred at 1.483 to 1.490 V, not 1.46 V, and the amplifier's offset gain
       to the threshold is about 17.9, not the plan's figure.
     - medium
     - The divider's trims centre the falling threshold at 1.460 V at tt on the schematic, and
       the budget uses the simulated gains.
     - ``threshold`` at every corner, ``threshold_budget``.
   * - C3
     - If the amplifier's offset exceeds about 2.6 mV at -40 C, the kick lets go before the pnps
       conduct and the core holds a second state near 35% of its current.
     - medium
     - Not reproduced at -40 C. The same state was found at ff, 125 C with -3 mV on a 1 ms
       ramp. The kick's release device is smaller (12/1), so it lets go only near the running
       ``va``. The core then starts with -8 to +8 mV at every corner.
     - Own row ``startup_vref_window`` (``startup``, 5 samples at every corner). The offset
       sweep was a scratch run and is not a bench.
   * - C4
     - The settle timer (12 us) ends before ``vref`` is within 1% (16 to 17.6 us), and ``vref``
       overshoots at start-up.
     - low
     - Safe at power-up, where a "below" keeps reset asserted, but not at a wake (W5).
     - ``wake_valid`` at every corner.

Review of the reference-valid change
------------------------------------

The change that gives the qualification a flag from the reference itself (``refok``) was
reviewed by hand calculation with only the specification and the changed plan at hand (Q1 to
Q3). The landed design before that change was then read from the whole sign-off of commit
8ce1444 and from these notes (W1 to W4). The figures in the last column come from the whole
sign-off of commit f36364f (``.ci/run`` in a fresh clone, SIGNOFF PASS), on the extracted
threshold core, unless the column names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A check whose pair hangs from a PMOS mirror leg has its gates at full VBE and needs about
       1.6 V at ss, -40 C. On a slow fall the armed monitor would lose ``refok`` near 1.58 V,
       above the 1.535 V limit, and at 1.62 V its tail would keep about 40 mV.
     - high
     - An nfet_01v8_lvt pair (2/2 on ``vb``, 8/2 on ``vq``) with an NMOS tail copied from the
       amplifier's bias diode and a PMOS mirror load. ``refok`` rises at 0.75 to 1.08 V on the
       0.9 ms ramp over every corner and sample.
     - Own rows ``refok_rise`` (``refok_ramp``, 5 samples at every corner), ``threshold``,
       ``wake`` and ``supply_step_refok`` at every corner.
   * - Q2
     - With the settle time counted from ``refok``, a core that never starts never arms the
       monitor, and ``rst_n`` stays released after a wake, guarded only by the detector.
     - medium
     - The settle timer runs from ``en`` and ``ok`` as built. Once it has run, a low ``refok``
       asserts reset like a "below" (``below`` = NAND(above, refok) in ``qualify``).
     - ``wake_valid`` at every corner and ``ramp_1ms`` at ff_hot.
   * - Q3
     - The drop across R1 lags the core's current at start-up, so a trip near 60% of the running
       drop rises with ``vref`` 15 to 30% low, and a row asking ``refok`` to wait for ``vref``
       within 5% cannot be met.
     - low
     - ``refok`` says that the core runs, not that ``vref`` has settled. The wake figure counts
       to the latest of the settle time, the last moment reset was not released, and ``vref``
       within 1%.
     - ``refok_above_low_supply`` (``refok_ramp``) and ``wake_valid``.
   * - W1
     - ``ramp_1ms`` at ff_hot released reset at about 1.05 V, 247 us before the rising crossing,
       because the core sat in its low-current state up to 1.23 V with ``vref`` at 0.03 to
       0.10 V, so the comparator read "above". The kick's release device on ``va`` conducted in
       that state.
     - high
     - The reference check and the qualification above. The kick now starts while ``refok`` is
       low from an LVT pull-up, which fires at 0.6 to 0.7 V at ff, 125 C before the low-current
       state forms, and the core regulates on the slow ramp from 0.75 to 1.08 V.
     - ``hold_ramp_1ms`` and ``release_delay_1ms`` at every corner (0.007 / 0.003 / 0.012%
       and 27.6 / 35.7 / 20.5 us at tt / ss_cold / ff_hot), and the own rows of
       ``refok_ramp`` (both high for 0 us in every sample).
   * - W2
     - The model could not show W1: a reference without headroom forced "below", and
       ``VDD_REF_MIN`` came from a block run with ``en`` stepping at full supply.
     - medium
     - The model carries ``refok`` and gives 0 V for ``vref`` below ``VDD_REF_MIN``, so its
       comparator reads "above" there, and both supplies come from a block run on a slow ramp
       (``reference_ramp``).
     - Own row ``model_release_1ms`` (30.3 / 36.8 / 23.9 us) and the wake records.
   * - W3
     - ``wake_valid`` stopped at the end of the settle time, 12.3 to 15.4 us, while ``vref``
       was within 1% only 15.3 to 17.4 us after ``en``.
     - medium
     - ``valid_us`` counts to the latest of the end of the settle time, the last moment
       ``rst_n`` was not released, and ``vref`` back within 1% of its value before sleep.
     - ``wake_valid`` at every corner (17.4 / 16.2 / 17.9 us), and the own row
       ``wake_refok_margin`` (6.4 / 8.7 / 4.3 us).
   * - W4
     - At the crossing of ff transistors with high resistors at 125 C, ``vref`` was within 1%
       only 20.7 us after ``en``, against 20 us.
     - medium
     - Mended by the two-rate start-up of W5.
     - ``startup`` at ff_hot_high_res, run by ``make crossings`` (17.8 us, see the crossing
       runs).
   * - W5
     - At a wake at -40 C the settle time ended while ``vref`` still overshot 43%, and the
       comparator's "below" reset the register.
     - high
     - Two-rate kick, and CVA on ``va``.
     - Own rows ``wake_valid_cold`` and ``wake_kept_released`` (also cold and sampled).
   * - W6
     - At a wake at 1.62 V with ss transistors at 125 C the output was valid after 26.8 us.
     - medium
     - CG of 16 x 16 um, so the loop settles faster at 125 C.
     - Own rows ``wake_valid_hot``, ``startup_hot`` and ``startup_hot_vref_window``.
