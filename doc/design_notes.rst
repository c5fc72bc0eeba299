Design notes
============

These notes give the operating point of each block at tt (1.8 V, 27 C) on the schematic, as
read from the block benches. Each table names the run that made it; every run is
``signoff sim signoff/leoset.toml BENCH --corner tt --samples 0`` on the netlists that the
Makefile writes from ``xschem/``. Figures at ss_cold and ff_hot are quoted only where such a
run was made, and say so.

The leaf schematics were first typed on a grid by short drafting scripts that are not kept.
The ``.sch`` files are the source and are edited as schematics.

Reference
---------

A current-mode Banba core. Three pfet_01v8_lvt mirrors (W/L = 8/16, 128 um2 each, in strong
inversion) feed the unit pnp, the array of 24 pnps (25 separate pnp_05v5_W3p40L3p40 devices in
all), and the output resistor that sets ``vref``. The core resistors are res_high_po_1p41
segments of L = 547 um, for their matching per area. Three smaller legs of the same mirror source
the bias currents of the comparator (``ibc``) and of the two timers (``ibs``, ``ibr``).

The amplifier senses the two branch tops ``va`` and ``vb`` with an nfet_01v8_lvt pair (W/L =
40/5) into a PMOS mirror, and a PMOS common-source second stage drives the mirror gates ``vg``
with its Miller capacitor (30 x 30 um MIM and a nulling resistor) to the first-stage output.
Both plates of that capacitor follow the supply, so a supply step does not pull the loop off its
operating point. The tail and the second stage's sink are NMOS devices whose gates sit on the core
node ``va``, each with a resistor under its source, so their currents do not move with the supply.
The start-up senses the drop across R1 (``vb`` - ``vq``) with a 2:1 NMOS pair that trips near a
quarter of the normal 84 mV, so it keeps kicking until the pnps conduct. A copy of the core
current holds the sense off while the core runs. The kick sinks current from ``vg`` and pulls the
first-stage load node down so that the second stage lets go.

Run: ``bandgap_op`` at tt (the three leaves, with loads like their real neighbours).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - ``vref``
     - 0.3549 V
   * - Unit, array and output branch currents
     - 0.700, 0.700, 0.703 uA
   * - ``ibc``, ``ibs``, ``ibr``
     - 0.202, 0.153, 0.060 uA
   * - Supply current of the reference
     - 2.93 uA
   * - ``va``, ``vb``, ``vq``
     - 0.6507, 0.6512, 0.5674 V
   * - ``vg`` (mirror gates)
     - 1.079 V
   * - First-stage output and load node
     - 1.276 V, 1.336 V
   * - Amplifier tail node
     - 0.319 V
   * - Drain-source voltage of the input pair, smaller side
     - 956 mV
   * - Start-up sense ``det`` (off)
     - 0.243 V

The core resistors are res_high_po. Every node that touches one lies between 0 and the supply
at the end of the run, and none shows a false operating point.

Runs of ``bandgap_loop``, ``startup`` and ``bandgap_ramp`` at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Phase margin
     - 60.4 deg
     - 50.9 deg
     - 43.9 deg
   * - Amplifier DC gain
     - 91.3 dB
     - 91.4 dB
     - 67.7 dB
   * - Input pair drain-source
     - 956 mV
     - 541 mV
     - 1488 mV
   * - Amplifier tail node
     - 319 mV
     - 350 mV
     - 267 mV
   * - Settling after ``en`` at 1.62 V, to 1%
     - 12.9 us
     - 13.2 us
     - 32.7 us
   * - Largest ``vref`` error in the 20 us after a 1 us step to 1.30 V
     - 1.7%
     - 1.0%
     - 2.8%
   * - Highest ``vref`` during a 10 us supply ramp
     - 0.381 V
     - 0.426 V
     - 0.379 V

At ff_hot the phase margin and the start-up miss their limits. The tail current, set by the
base-emitter voltage less a gate-source voltage over a resistor, falls by about half from ss_cold
to ff_hot, so one compensation does not fit both corners. Five mismatch samples of ``startup`` at
tt settled in 9.6 to 13.4 us with ``vref`` from 0.351 to 0.368 V, and none stuck.

Divider
-------

A string of 30 res_xhigh_po_0p69 segments (L = 46 um each, about 4.4 MOhm in all) with two
taps, NMOS tap switches that carry no DC current, and an NMOS cut-off (W/L = 8/0.5) at the
bottom that opens the string while ``en`` is low.

Run: ``divider_op`` at tt.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Falling tap ratio ``k_fall``
     - 0.24001
   * - Rising tap ratio ``k_rise``
     - 0.23317
   * - Supply current, enabled
     - 0.413 uA
   * - Supply current, ``en`` low
     - 0.41 nA
   * - Tap lag behind a 1 us step to 1.30 V, comparator load included
     - 0.244 us

Every node of the string is a resistor node. The run's operating point was read at the end of
the transient (no ``.op``), and every tap lies between 0 V and the supply.

The ratio sigma from the segments' area is about 0.27%, against 0.13% in the plan's budget.
Larger segments would raise the tap's lag past 0.3 us. This is open, with the threshold's
mismatch.

Comparator
----------

A PMOS input pair (pfet_01v8_lvt, W/L = 20/10) with a 0.3 uA tail, an LVT NMOS mirror load
(4/16), a common-source second stage with an 8 MOhm pull-down, and a standard-threshold
output inverter. The 0.2 uA bias from the reference ends in a diode-connected LVT NMOS. The
pull-down holds ``above`` low whenever the bias is starved.

Run: ``comparator_op`` at tt (``vref`` and ``tap`` each through 700 kOhm).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Systematic offset, slow ramp both ways
     - -0.40 mV
   * - Decision lag on the slow ramp
     - 0.38 mV
   * - Delay for the brown-out slope, input lag included
     - 1.00 us
   * - Supply current, with the bias
     - 0.79 uA
   * - ``above`` with the bias at zero, and with ``en`` low
     - 6 nV, 6 nV
   * - Supply current with ``en`` low
     - 0.018 nA

At 1.8 V the tail node sits at 0.83 V, so the tail PMOS has 0.97 V of source-drain voltage
and the input pair 0.35 V. The random offset is estimated at 1.3 mV sigma from the pair's area
against 0.5 mV in the budget, and no mismatch run of the comparator alone was made.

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

``qualify`` is static CMOS: ``sclr`` = NAND(en, ok), ``rclr`` = NAND(en, ok, above), a
set-reset latch in which ``ok`` low pulls ``hold`` high through its own PMOS, and the
comparator's reset term NAND(en, sdone, NOT above). ``fall`` is the inverse of ``hold``. The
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

``threshold_core`` and ``leoset`` are written in SPICE above the leaves, with estimated wire
capacitances named ``cwire_*``. The benches load ``rst_n`` with the synthesised command
register (71 flip-flops of sky130_fd_sc_hd) and about 90 fF of routing, and feed the supply
through 10 Ohm. The register's ``sclk``, ``sdin`` and ``load`` come through kit buffers.

Figures from the whole sign-off run on commit 509a79d (schematic, no layout):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Static rising threshold on the 1 V/ms ramp of the ramp benches
     - 1.524 V
     - 1.527 V
     - 1.507 V
   * - Release after the rising crossing, 10 us ramp
     - 36.1 us
     - 49.5 us
     - 26.5 us
   * - Release after the rising crossing, 1 ms ramp
     - void (false operating point)
     - 45.8 us
     - 21.4 us
   * - Brown-out response from the 1.535 V crossing
     - 2.05 us
     - 1.15 us
     - 2.54 us
   * - Output valid after ``en`` at 1.62 V
     - 14.1 us
     - void (false operating point)
     - 14.4 us
   * - Response to a brown-out 25 us after ``en``
     - 1.76 us
     - void
     - 1.55 us
   * - Enabled and sleep supply current at 1.8 V
     - 3.79 uA, 0.155 uA
     -
     -

The void runs are those in which the divider's res_xhigh_po model fell into a false operating
point during the supply ramp (the benches check the monitor's supply current and refuse such a
run). They stand in ``signoff/pending``.
