Design notes
============

These notes give the operating point of each block at tt (1.8 V, 27 C) on the schematic, as
read from the block benches. Each table names the run that made it; every run is
``signoff sim signoff/leoset.toml BENCH --corner tt --samples 0`` on the netlists that the
Makefile writes from ``xschem/``. Figures at ss_cold and ff_hot are quoted only where such a
run was made, and say so.

The leaf schematics were first typed on a grid by short drafting scripts that are not kept.
All nine are now drawn with wires, and each redrawing left its netlist byte for byte the same.
The ``.sch`` files are the source and are edited as schematics.

Reference
---------

A current-mode Banba core at 1.0 uA per branch. Three pfet_01v8_lvt mirrors (32/20, four
fingers) with 0.18 V of res_high_po source degeneration feed the unit pnp, the array of 24 pnps
(25 separate pnp_05v5_W3p40L3p40 devices in all) and the output resistor RO that sets ``vref``.
RS1 is 2% shorter than RS2 and RS3, so the balance with the pnps nearly off is not an
equilibrium of the loop. Each branch resistor is split at f = 0.571, and the amplifier senses the
two taps ``ta`` and ``tb``. Four smaller legs of the mirror, each degenerated, source the
comparator's bias ``ibc`` (0.8 uA), the two timers' ``ibs`` and ``ibr``, and the amplifier's
tail bias ``ibn``. The timers' legs are small (0.6/4 and 0.42/6), because a timer that has
tripped charges its capacitor until the leg leaves saturation, and a long leg's channel charge
then lands on ``vg`` (design failures, "Timers dragged the reference after every timer
event"). A 50 x 50 um MIM capacitor (CV) holds ``vref`` against the comparator's
kickback on a fast supply step.

The amplifier is a single-stage symmetric OTA: a pfet_01v8_lvt pair (100/20) with its body on
``vdd``, degenerated nfet_01v8_lvt mirrors (20/10, 0.1 V) and a degenerated PMOS mirror (10/10,
0.25 V) that folds one side onto the output. Its output is ``vg``, the mirror gates, so the
dominant pole is that node's own capacitance, the mirrors' gates and a 16 x 16 um MIM (CG) to
the supply. CG is kept small so that the loop, slowest at 125 C, settles a wake within 25 us
(design failures, "Late valid output at a wake at 125 C"). Its tail (1.0 uA) is mirrored from
``ibn``, so the crossover follows the core current across corners.

The start-up pulls ``vg`` down while ``det`` is high, in two rates. An LVT pull-up (four 0.42/8
pfets) raises ``det`` while ``en`` is high and ``refok`` is low, and MPR cuts it once ``refok``
rises, so the pull-up draws no current in operation. The fast kick (three 0.42/8 nfets in series)
carries ``vg`` from the supply to where the mirrors begin to conduct: MON, a 10/1 LVT PMOS with its
gate on ``vg`` and no degeneration, then outpulls its load MOL (0.42/8) and ``fk`` opens the
fast kick. The weak kick (four 0.42/16 nfets in series) goes on slowly enough that ``va`` and the
amplifier keep up with ``vg`` near its running value. Two devices end it: MR on ``refok``, once
the reference check reports a running core, and MV (nfet_01v8_lvt 1/1) on ``va``, once ``va``
nears VBE. MV is small enough that the low-current state cannot hold ``det`` low, because the LVT
pull-up fires the kick at 0.6 to 0.7 V at ff, 125 C, before that state forms (design failures,
"Kick over-drove the core when it ended on refok alone"). MOL and MON draw current only while
``det`` is high, and MOOFF holds their node low while ``en`` is low.

At start-up ``vb`` would rise more slowly than ``va``, behind the junctions of the 23 extra pnps
on ``vq``, and the amplifier would read that as too little current and drive ``vg`` past its
running value. CVA, a 22 x 22 um MIM from ``va`` to ground, keeps ``va`` from leading ``vb``
(design failures, "False reset at a wake at -40 C").

The reference check tells whether the core runs. When the core regulates, the drop across R1
(``vb`` to ``vq``) is VT ln 24, 64 mV at -40 C to 108 mV at 125 C, and in the low-current state it
is a few millivolts. An nfet_01v8_lvt pair in weak inversion, 2/2 on ``vb`` and 8/2 on ``vq``,
balances at n VT ln 4, near 57% of the running drop at every temperature, because both scale
with absolute temperature. Its tail (1/5) copies the amplifier's bias diode, about 0.1 uA, and
its load is a 2/4 LVT PMOS mirror. A leaker (8/0.15 LVT NMOS, gate on ``vss``) outpulls the
load's off current at ff, 125 C, so ``sense`` reads low whenever the tail is missing, and an
8 x 8 um MIM capacitor on ``sense`` rides through the 1 us dip of the drop that the largest
supply step inside the range causes. Two inverters drive ``refok``, and ``en`` low holds
``sense`` low. The pair's gates add about 20 um2 of gate to ``vb`` and ``vq`` and no DC load.

Run: ``bandgap_op`` at tt (the three leaves, with loads like their real neighbours).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - ``vref``
     - 0.3573 V
   * - Unit, array and output branch currents
     - 1.025, 1.010, 1.012 uA
   * - ``ibc``, ``ibs``, ``ibr``
     - 0.815, 0.173, 0.071 uA
   * - Supply current of the reference
     - 6.26 uA
   * - ``va``, ``vb``, ``vq``
     - 0.6609, 0.6608, 0.5768 V
   * - ``ta``, ``tb``
     - 0.3776, 0.3776 V
   * - ``vg`` (mirror gates)
     - 0.950 V
   * - Amplifier tail node
     - 1.023 V
   * - Drain-source voltage of the input pair, smaller side
     - 515 mV
   * - Start-up ``det`` (released)
     - 0.6 mV

At the three corners: ``bandgap_loop`` and ``startup`` from the whole sign-off run of commit
acc40f5 (``signoff run`` in a fresh clone), and ``bandgap_ramp`` run alone at each corner on the
same commit, all on the schematic of the reference's three leaves:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - ``vref`` at the loop's operating point
     - 0.3573 V
     - 0.3565 V
     - 0.3557 V
   * - Source-drain voltage of the input pair, smaller side
     - 515 mV
     - 658 mV
     - 314 mV
   * - Source-drain voltage of the tail
     - 778 mV
     - 401 mV
     - 1229 mV
   * - Amplifier DC gain
     - 52.2 dB
     - 51.6 dB
     - 51.2 dB
   * - Loop gain at 0.1 Hz
     - 40.7 dB
     - 40.7 dB
     - 38.9 dB
   * - Loop crossover
     - 46.5 kHz
     - 53.8 kHz
     - 38.7 kHz
   * - Phase margin, nominal devices
     - 64.1 degrees
     - 60.6 degrees
     - 66.5 degrees
   * - Phase margin over 20 mismatch samples
     - 61.1 to 67.9 degrees
     - 56.1 to 66.4 degrees
     - 64.4 to 69.0 degrees
   * - ``vref`` within 1% after enable at 1.62 V (``startup``)
     - 13.3 us
     - 11.3 us
     - 11.6 us
   * - The same at 125 C, tt and ss transistors (``startup``)
     - 16.6 us
     - 18.6 us
     -
   * - Peak of ``vref`` on the 10 us ramp (``bandgap_ramp``)
     - 0.359 V
     - 0.376 V
     - 0.380 V
   * - ``vref`` at 1.30 V against 1.8 V (``bandgap_ramp``)
     - -0.10%
     - -0.12%
     - -0.14%
   * - Largest move of ``vref`` within 20 us of the 1 us step to 1.30 V (``bandgap_ramp``)
     - +8.2%
     - +7.1%
     - +5.0%
   * - Supply current of the reference at the corner's supply (``bandgap_ramp``)
     - 6.01 uA
     - 5.34 uA
     - 6.71 uA

The pair's smallest drain room is at ff_hot, where VBE is lowest, and its tail's at ss_cold. On
the step to 1.30 V ``vref`` rises for a few microseconds and returns within 0.15% of its value.
It does not collapse. The rise was 4.2 to 6.9% with the 32 x 32 um CG of commit 77d7dd7
(``bandgap_ramp`` run alone at each corner), which tied the mirrors' gate more closely to the
supply. A rise of ``vref`` on a falling supply moves the comparator
towards "below", and the ``supply_step`` rows hold with it in every sample.

Reference, first design: why ``vref`` was lifted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first design (two-stage amplifier on the branch tops, start-up sensing the drop across
R1) the ``threshold`` run at ss_cold lifted ``vref`` to 0.38 to 0.48 V in six of 20 samples.
The cause is the start-up, not the amplifier. Its sense device XM2 (nfet_01v8_lvt 2/2) carried a
tail of only 6 to 7 nA against about 30 nA in each of the pull-up and the core-current copy, so
mismatch in the 0.42 um wide mirror devices of the pull-up removed the margin. The sense then
read "core off" while the core ran, and the kick fired every 1.0 to 1.4 us. Each kick sank up to
0.53 uA from ``vg``, pulled the pull-up's bias down through the kick device's gate, and let it
overshoot, which fired the next kick. With the kick gated off after power-up, the same samples
settled to a flat ``vref`` of 0.349 to 0.360 V. Every amplifier and mirror device stayed in
saturation through the swing (smallest margin, the tail: 84 mV).

Operating point of XM2 at vdd = 1.546 V, from reruns of the sign-off decks of samples 13 (worst)
and 14 (good):

.. list-table::
   :header-rows: 1

   * - Case
     - Vgs
     - Vds
     - Vth
     - Id
     - Region
     - ``det``
   * - Sample 14, 251 us
     - 0.493 V
     - 0.002 V
     - 0.594 V
     - 1.7 nA
     - triode, weak inversion
     - 0.29 V, kick off
   * - Sample 13, 250.4 us, kick on
     - 0.436 V
     - 0.610 V
     - 0.619 V
     - 1.4 nA
     - saturation, weak inversion
     - 1.00 V
   * - Sample 13, kick faded out, core settled
     - 0.455 V
     - 1.135 V
     - 0.607 V
     - 5.4 nA of a 6.2 nA tail
     - saturation, weak inversion
     - 1.46 V, would fire

The second design senses ``va`` itself with MV and has no current comparison to upset.

Divider
-------

A string of 29 res_xhigh_po_1p41 units (L = 94 um each) and two trims (RTP 28.8 um, RM 19.4 um),
about 4.1 MOhm in all, with two taps, NMOS tap switches that carry no DC current, and an NMOS
cut-off (W/L = 8/0.5) at the bottom that opens the string while ``en`` is low. The trims centre
the falling threshold on 1.46 V at tt. Every node of the string has a minimum n+ junction to
``vss``, which bounds it in the solver (design failures, "False operating point in the divider").
A 20 x 20 um MIM capacitor CT from ``vdd`` to the tap compensates the comparator's input
capacitance, so the tap follows a fast supply step.

Run: ``divider_op`` at tt.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Falling tap ratio ``k_fall``
     - 0.24431
   * - Rising tap ratio ``k_rise``
     - 0.23731
   * - Supply current, enabled
     - 0.439 uA
   * - Supply current, ``en`` low
     - 1.7 nA
   * - Tap lag behind a 1 us step to 1.30 V, comparator load included
     - -0.32 us (the tap leads, through CT)

The segments have four times the area of the first design's, which brings the divider's share
of the threshold's sigma to 1.9 mV (budget below).

Comparator
----------

A PMOS input pair (pfet_01v8_lvt, 40/20, body on its tail) with a 1.2 uA tail, an LVT NMOS
mirror load (8/20), a common-source second stage (MN4, 1/1.25, twice the mirror's W/L) against
a 1.2 uA PMOS source, a NAND with ``en`` and an output inverter. A 0.2 uA pull-up (MPH2, MPH1)
on the second stage's output while ``above`` is high lets the output snap over on a slow input.
The 0.8 uA bias from the reference ends in a diode-connected LVT NMOS. An 8 MOhm pull-down of
eight res_xhigh_po units, each inner node with a junction, holds ``above`` low whenever the bias
is starved.

Run: ``comparator_op`` at tt (``vref`` and ``tap`` each through 700 kOhm).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Systematic offset, slow ramp both ways
     - -0.48 mV
   * - Decision lag on the slow ramp
     - 0.55 mV
   * - Delay for the brown-out slope, input lag included
     - 1.90 us
   * - Supply current, with the bias, above and below
     - 2.35, 3.19 uA
   * - ``above`` with the bias at zero, and with ``en`` low
     - 6 nV, 6 nV
   * - Supply current with ``en`` low
     - 0.02 nA

The delay in this bench includes the 700 kOhm source of the tap. In the core the tap is driven by
the divider and CT, and the comparator decides 0.4 to 1.0 us after the supply crosses 1.535 V
(see the brown-out figures below).

Threshold budget
~~~~~~~~~~~~~~~~

The bench ``threshold_budget`` injects a small signal at each matched device, reads the kit's
threshold mismatch of that device, and sums the shares of each group at the falling threshold,
in mV of sigma. It covers threshold-voltage mismatch only, and the divider's and the core
resistors' mismatch from the kit's figures. Run: ``signoff sim signoff/leoset.toml
threshold_budget --corner CORNER --samples 0 --schematic``.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_cold
     - ff_hot
   * - Amplifier input pair (100/20)
     - 6.08
     - 6.07
     - 6.14
   * - Amplifier loads (20/10, degenerated)
     - 5.88
     - 5.41
     - 6.36
   * - Amplifier folding mirror (10/10, degenerated)
     - 5.11
     - 4.84
     - 5.50
   * - Core mirrors
     - 3.49
     - 3.74
     - 3.24
   * - Amplifier bias
     - 1.59
     - 1.88
     - 1.53
   * - Core resistors
     - 2.37
     - 2.61
     - 2.06
   * - Amplifier degeneration resistors
     - 1.15
     - 0.95
     - 1.41
   * - pnp array
     - 0.70
     - 0.61
     - 0.85
   * - Reference in all
     - 10.95
     - 10.73
     - 11.32
   * - Comparator
     - 3.72
     - 3.62
     - 3.82
   * - Divider
     - 1.90
     - 1.91
     - 1.91
   * - Threshold in all
     - 11.72
     - 11.48
     - 12.10

The amplifier sets most of the sigma. Its offset reaches ``vref`` with a gain of about 4.3 and
the threshold with about 17.7. Four times the area of its loads and folding mirror cut the loop's
phase margin to 35 to 43 degrees (design failures, "Larger amplifier devices for matching"), so
the comparator and the divider were made larger instead. At ff_hot the budget is 0.1 mV over the
12 mV aimed for.

The whole sign-off run of commit ebec0fa ran ``threshold`` with 20 mismatch samples at each
corner on the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples
     - tt
     - ss_cold
     - ff_hot
   * - Mean of ``fall_v``
     - 1.4620 V
     - 1.4591 V
     - 1.4482 V
   * - Sigma of ``fall_v``
     - 9.8 mV
     - 9.6 mV
     - 10.9 mV
   * - Range of ``fall_v``
     - 1.4441 to 1.4879 V
     - 1.4419 to 1.4847 V
     - 1.4277 to 1.4766 V
   * - Range of the hysteresis
     - 42.5 to 44.3 mV
     - 41.9 to 43.7 mV
     - 43.9 to 45.9 mV
   * - Sigma of ``vref`` at the falling decision
     - 2.7 mV
     - 2.6 mV
     - 2.8 mV

The sampled sigma lies 10 to 17% below the linear budget; with 20 samples a sampled sigma
falls within about 30% of the true one in 95% of runs. The mean at ff_hot lies 12 mV below
1.46 V, and its lowest sample, 1.4277 V, is 7.7 mV inside the stretch figure's 1.42 V.

Supply detector
---------------

A diode-connected pfet_01v8_lvt (0.75/4) against a res_xhigh_po load of about 4.2 MOhm, of
which a quarter is shorted by an NMOS while ``ok`` is high, for hysteresis. A standard-threshold
sensing inverter follows, then a buffer. The diode's sense node sits at 1.21 V at 1.8 V.

Run: ``detector_sweep`` at tt (0 to 1.8 V and back at 1 V/ms through 10 Ohm).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Rising trip
     - 1.069 V
   * - Falling trip
     - 1.028 V
   * - Hysteresis
     - 40.7 mV
   * - Supply current at 1.8 V
     - 0.148 uA
   * - Highest ``ok`` from 0.5 V to 0.9 V
     - 0.26 uV

The same bench at ss_cold gave a falling trip of 1.321 V with 33.5 mV of hysteresis, inside
the window of 1.27 to 1.335 V that the reference and the comparator need, and at ff_hot
0.667 V.

Timers
------

A 32 x 32 um MIM capacitor (about 2 pF) charged by the reference's current, an NMOS
discharge switch (1/1), a six-transistor Schmitt trigger and a NOR with ``clr``, so that
``done`` falls at once when the timer is cleared. The settle timer gets 0.15 uA and the
release timer 0.06 uA.

Run: ``timer_op`` at tt (ideal currents through a PMOS mirror stand in for the reference).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Release delay, 0.06 uA
     - 32.6 us
   * - Settle delay, 0.15 uA
     - 13.1 us
   * - Release delay at a 1.30 V and a 1.98 V supply
     - 26.8 us, 34.5 us
   * - Schmitt upper threshold at 1.8 V, and at 1.30 V
     - 0.942 V, 0.773 V
   * - ``done`` while cleared
     - 8 uV
   * - Supply current, cleared and done
     - 0.03 nA, 0.02 nA

At the trip the charging PMOS of the reference keeps 0.86 V of source-drain voltage at 1.8 V.

Qualification and output
------------------------

``qualify`` is static CMOS: ``sclr`` = NAND(en, ok), ``rclr`` = NAND(en, ok, above, refok), a
set-reset latch in which ``ok`` low pulls ``hold`` high through its own PMOS, and the
comparator's reset term NAND(en, sdone, below) with ``below`` = NAND(above, refok). Once the
settle time has run, a low ``refok`` therefore asserts reset like a "below", and the release
timer runs only while ``refok`` and "above" are both high. Two 1 pF MIM capacitors, from ``released`` to ground and from ``vdd`` to ``hold``, hold the latch's state and start it asserted at power-up (design failures, "Output latch changed state in one time step"). ``fall`` is the inverse of ``hold``. The
output stage drives ``rst_n`` with an LVT NMOS (3/0.5) and an LVT PMOS (3/1). A weak PMOS keeper
(0.42/20) whose gate is ``rst_n`` and a 0.2 pF MIM capacitor from ``hold`` to the supply make
``hold`` follow a supply ramp before any logic works, and the keeper is off once ``rst_n`` is
released.

Runs: ``qualify_op`` and ``output_op`` at tt.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Wrong outputs over the logic sequence
     - 0
   * - Lowest ``hold`` on a 10 us ramp, share of the supply
     - 99.9%
   * - Highest ``rst_n`` from 0.9 V with ``hold`` high, share of the supply
     - 0.034%
   * - Same, with ``hold`` left undriven
     - 0.003%
   * - ``rst_n`` rise and fall into 0.5 pF
     - 8.2 ns, 3.6 ns
   * - Supply current, released and asserted
     - 0.12 nA and 0.06 nA (``qualify``), 0.007 nA and 0.05 nA (output)

At ff_hot the ``qualify_op`` bench gave 98 nA in the released state, from LVT leakage, close
to the plan's 0.1 uA for the block.

Whole circuit
-------------

``threshold_core`` and ``leoset`` are written in SPICE above the leaves. In the whole sign-off
the extracted netlist of the drawn ``threshold_core`` stands in place of its five leaves; the
wires between the core and the blocks that are not drawn yet are estimates named ``cwire_*``.
The benches load ``rst_n`` with the synthesised command register (71 flip-flops of
sky130_fd_sc_hd) and about 90 fF of routing, and feed the supply through 10 Ohm. The
register's ``sclk``, ``sdin`` and ``load`` come through kit buffers.

Figures from the whole sign-off run of commit acc40f5 (``signoff run`` in a fresh clone,
SIGNOFF PASS), with the extracted core and the other blocks on the schematic. The figures at
-40 C are taken with tt and ff transistors in the tt and ff_hot columns, and those at 125 C
with tt and ss transistors in the tt and ss_cold columns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Static rising threshold on the 1 V/ms ramp of the ramp benches
     - 1.503 V
     - 1.499 V
     - 1.491 V
   * - Release after the rising crossing, 10 us ramp
     - 38.5 us
     - 43.2 us
     - 30.1 us
   * - Release after the rising crossing, 1 ms ramp
     - 27.6 us
     - 35.0 us
     - 20.2 us
   * - Brown-out response from the 1.535 V crossing
     - 0.80 us
     - 0.69 us
     - 1.15 us
   * - Settle time, ``refok`` and ``vref`` within 1%, after ``en`` at 1.62 V
     - 13.7, 7.4, 15.9 us
     - 16.9, 7.7, 18.5 us
     - 12.2, 8.3, 17.5 us
   * - Output valid after ``en`` at 1.62 V
     - 15.9 us
     - 18.5 us
     - 17.5 us
   * - Settle time, ``refok`` and ``vref`` within 1%, at -40 C
     - 12.8, 6.3, 17.4 us
     -
     - 9.5, 5.2, 16.3 us
   * - Settle time, ``refok`` and ``vref`` within 1%, at 125 C
     - 14.9, 9.2, 19.7 us
     - 18.7, 10.6, 21.5 us
     -
   * - Response to a brown-out 100 us after ``en``
     - 0.98 us
     - 0.90 us
     - 1.25 us
   * - Supply at which ``refok`` rises, 0.9 ms ramp, 5 samples
     - 0.93 V
     - 1.10 V
     - 0.78 V
   * - Enabled supply current at 1.8 V
     - 7.93 uA
     -
     -

At tt ``vref`` comes within 1% of its value before sleep 15.9 us after ``en``, later than the
13.3 us of the ``startup`` bench on the reference's leaves. When the comparator's bias comes up,
its tail rises by about 1.4 V and the gate charge of its 40/20 input pair lifts ``vref``, which
then settles through RO against CV and the pair's gate, about 3.6 us by estimate (design failures, "Comparator's turn-on lifts
vref at a wake"). The same turn-on moves the tap.

Real-number model
-----------------

``model/leoset.sv`` has the ports of ``leoset``, with ``vdd`` as a real. Its equations follow
the blocks:

- ``vref = VREF + VREF_LINE * (vdd - 1.46 V)`` with the supply above ``VDD_REF_MIN``, and 0 V
  below it, as the core gives it while it is off or in its low-current state.
- The comparator's bias is up ``T_REF_START`` after ``en`` with the supply above
  ``VDD_BIAS_MIN``. Without it ``above`` reads low.
- ``refok`` rises ``T_REF_START`` after ``en`` with the supply above ``VDD_REFOK``, and falls at
  once when either is lost.
- ``tap = K_FALL * vdd`` while released and ``K_RISE * vdd`` while asserted.
- ``above`` follows ``tap - vref`` against ``OFFSET`` with a band of ``HYST``, after ``T_COMP``.
  Below ``VDD_REF_MIN`` it therefore reads high once the comparator is biased, as on
  transistors.
- ``ok`` follows the supply against ``TRIP_RISE`` and ``TRIP_FALL``.
- The settle timer runs while ``en`` and ``ok`` are high. The release timer runs only while
  ``en``, ``ok``, ``refok`` and ``above`` are all high. Each is done ``C_TIMER * V_SCHMITT / I``
  after its start, with ``I_SETTLE`` or ``I_RELEASE``, and restarts whenever its condition
  falls.
- Reset is released once both times have run with ``refok`` and ``above`` high. After the settle
  time a low ``above`` or a low ``refok`` asserts reset at once, and a loss of ``ok`` asserts it
  in every mode.
- ``rst_n`` is unknown below ``VDD_OUT_MIN``, the lowest supply at which the output stage holds
  it within 10% against 10 nA.

The ``model`` bench (``tools/model_bench.py``) runs seven block decks from ``benches/model/`` at
each corner on the schematic leaves and writes ``leoset_params.svh`` into its run folder. No
parameter comes from a threshold. The reference is read on a falling supply at 1.55 and 1.40 V,
the divider at 1.46 V, and the comparator at 1.46 V with that corner's ``vref`` and bias current,
on a tap ramp of 75 uV/us, the slope of the threshold sweep.

``reference_ramp.sp`` gives the three supplies of the reference's start. It ramps the core, its
amplifier, start-up and reference check from 0 to 1.62 V in 0.9 ms with ``en`` tied to the supply
through 10 kOhm, with the loads of ``reference.sp``, and reads:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Supply on the ramp at which
   * - ``VDD_REF_MIN``
     - ``vref`` first comes within 10% of its value at 1.62 V
   * - ``VDD_REFOK``
     - ``refok`` crosses half the supply for the last time, rising
   * - ``VDD_BIAS_MIN``
     - the comparator's bias leg first carries 10% of its current at 1.62 V

The band for ``VDD_REF_MIN`` is 10%, not 1%, because at ss, -40 C ``vref`` stays 1 to 3% low from
1.05 to 1.15 V while ``refok`` is already high. The comparator reads that ``vref`` far above the
tap, so a 1% band would make the model read "above" where the transistors read "below". The timer
stand-ins follow half the supply below 1 V, so that they cannot feed the core through the
mirrors' drains. Every measure is preset and checked, because a failed ``meas`` keeps its old
value, and a supply current above 100 uA voids the run as a false operating point.

The bench then runs the model in Icarus on the sweep of the ``threshold`` bench
(``model/threshold_tb.sv``), the threshold core on the same sweep, and the model on the supply of
the ``ramp_1ms`` bench up to the corner's supply (``model/ramp_tb.sv``). On that ramp
``model_release_1ms_us`` is the time from the crossing of the model's own rising threshold to the
release of ``rst_n``, and ``model_above_refok_us`` is the longest time with ``refok`` and
``above`` both high below 1.385 V.

Run: the ``model`` bench of the whole sign-off of commit acc40f5 (``signoff run`` in a fresh
clone, SIGNOFF PASS). The parameters and the model's figures come from the model, with its parameters
from block runs on the schematic leaves. The core's figures come from the extracted threshold
core.

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - tt
     - ss_cold
     - ff_hot
   * - ``VREF`` at 1.46 V
     - 0.35727 V
     - 0.35670 V
     - 0.35539 V
   * - ``K_FALL``, ``K_RISE``
     - 0.24436, 0.23730
     - 0.24437, 0.23729
     - 0.24409, 0.23711
   * - ``OFFSET``, ``HYST``
     - -0.49 mV, 0.25 mV
     - -0.50 mV, 0.23 mV
     - -2.40 mV, 1.17 mV
   * - ``T_COMP``
     - 0.62 us
     - 0.54 us
     - 0.74 us
   * - ``TRIP_RISE``, ``TRIP_FALL``
     - 1.069 V, 1.028 V
     - 1.354 V, 1.321 V
     - 0.711 V, 0.667 V
   * - ``I_SETTLE``, ``I_RELEASE``
     - 159, 66.0 nA
     - 144, 58.9 nA
     - 176, 75.0 nA
   * - ``VDD_BIAS_MIN``, ``VDD_REFOK``, ``VDD_REF_MIN``
     - 0.776, 0.918, 0.919 V
     - 0.931, 1.107, 1.087 V
     - 0.669, 0.768, 0.776 V
   * - ``T_REF_START``, and ``refok`` after ``en`` at 1.62 V on the leaves
     - 4.29 us, 6.49 us
     - 4.12 us, 6.75 us
     - 5.48 us, 7.14 us
   * - ``VDD_OUT_MIN``
     - 0.42 V
     - 0.53 V
     - 0.29 V
   * - Falling threshold, model and extracted core
     - 1.4594 and 1.4598 V
     - 1.4570 and 1.4575 V
     - 1.4435 and 1.4448 V
   * - ``threshold_error_mv``
     - 0.46
     - 0.58
     - 1.28
   * - Hysteresis, model and extracted core
     - 45.0 and 43.3 mV
     - 45.0 and 42.7 mV
     - 48.0 and 45.5 mV
   * - Rising threshold of the model on the slow ramp
     - 1.5048 V
     - 1.5023 V
     - 1.4920 V
   * - ``model_release_1ms_us``
     - 30.3
     - 36.8
     - 23.9
   * - ``model_above_refok_us``
     - 0
     - 0
     - 0

With the two-rate start-up, the core starts on the slow ramp between 0.78 and 1.09 V at every
corner, and ``refok`` rises within 20 mV of ``VDD_REF_MIN``. The model never has ``refok`` and
``above`` both high below 1.385 V, against about 24 us of release delay, so its release on the
1 ms ramp comes close to one release delay after the rising crossing at every corner
(``model_release_1ms``, 15 to 60 us). If the core stays off while ``refok`` rises, that window
grows and the model releases early, as the transistors did. The model's ``refok`` comes
``T_REF_START`` after ``en``, 1.7 to 2.6 us before the leaves' own. The model's default
parameters are those of tt above.

The model's hysteresis lies 1.6 to 2.4 mV above the core's, because the comparator's own band
``HYST`` is read on its own and adds to the taps' difference. The model's falling threshold is
held to the core's within 10 mV (``model_agreement``), and its hysteresis to the
specification's 20 to 65 mV (``model_hysteresis``), which catches a slipped trim between the
taps (fault ``hysteresis_trim_slip``: 6.3 mV at tt in a patched copy).
