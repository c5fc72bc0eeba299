Design review
=============

The plan was reviewed before design work, and a second review of the plan followed. Each
finding below gives the failing case, its severity, the fix that the design carries, and the
bench or run that covers it. Where that bench belongs to a part that is not built yet, the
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
