Crossing runs
=============

``make crossings`` runs each block's shortest bench once, with the nominal devices, at the
crossings of the specification's ranges that the three locked corners do not cover. It is not
part of CI. The whole-monitor benches (``threshold``, ``supply_step``, ``brownout``,
``ramp_10us``, ``wake``) run the extracted threshold core; the block benches run the schematic
of their leaves. The figures below are from ``make crossings`` on commit ebec0fa, 2026-12-21,
read from its logs in ``build/crossings/``.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold
     - ss
     - -40 C
     - 1.62 V
     - high (the locked corner itself)
   * - ff_hot_low_supply
     - ff
     - 125 C
     - 1.62 V
     - low
   * - ss_cold_low_res
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_hot_high_res
     - ff
     - 125 C
     - 1.98 V
     - high

``startup``, ``bandgap_loop``'s operating point and the block benches that fix their own supply
run at 1.62 V whatever the crossing's supply, so ff_hot_low_supply repeats ff_hot for them.

Rows and figures
----------------

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss_cold
     - ff_hot_low_supply
     - ss_cold_low_res
     - ff_hot_high_res
   * - ``bandgap_op``, ``vref``
     - 0.3566 V
     - 0.3554 V
     - 0.3561 V
     - 0.3562 V
   * - ``bandgap_op``, reference current at 1.62 V
     - 5.45 uA
     - 6.73 uA
     - 7.26 uA
     - 5.42 uA
   * - ``bandgap_loop``, phase margin (at least 45 degrees)
     - 66.8
     - 70.3
     - 64.8
     - 71.8
   * - ``bandgap_loop``, drain room of the pair, of the tail
     - 658, 401 mV
     - 265, 927 mV
     - 656, 388 mV
     - 315, 1246 mV
   * - ``startup``, ``vref`` within 1% (at most 20 us)
     - 16.0 us
     - 15.3 us
     - 12.8 us
     - **20.7 us, missed**
   * - ``bandgap_ramp``, peak of ``vref`` on the 10 us ramp
     - 0.444 V
     - 0.356 V
     - 0.436 V
     - 0.363 V
   * - ``divider_op``, falling and rising tap ratio
     - 0.2443, 0.2373
     - 0.2441, 0.2371
     - 0.2443, 0.2373
     - 0.2441, 0.2371
   * - ``comparator_op``, delay and offset
     - 1.65 us, -0.50 mV
     - 2.13 us, -2.38 mV
     - 1.65 us, -0.49 mV
     - 2.13 us, -2.42 mV
   * - ``detector_sweep``, rising and falling trip
     - 1.355, 1.321 V
     - 0.711, 0.667 V
     - 1.391, 1.356 V
     - 0.658, 0.617 V
   * - ``timer_op``, release and settle time
     - 35.7, 14.3 us
     - 25.4, 10.3 us
     - 28.2, 11.3 us
     - 36.4, 14.7 us
   * - ``qualify_op``, errors
     - 0
     - 0
     - 0
     - 0
   * - ``output_op``, highest ``rst_n`` while asserted
     - 0.021%
     - 0.046%
     - 0.025%
     - 0.036%
   * - ``threshold``, falling threshold (1.385 to 1.535 V)
     - 1.4573 V
     - 1.4454 V
     - 1.4551 V
     - 1.4508 V
   * - ``threshold``, hysteresis (20 to 65 mV)
     - 42.5 mV
     - 44.8 mV
     - 42.8 mV
     - 43.2 mV
   * - ``threshold``, swing of ``vref`` (at most 5 mV)
     - 1.07 mV
     - 0.73 mV
     - 1.10 mV
     - 1.12 mV
   * - ``supply_step``, lowest ``rst_n`` (at least 90%)
     - 99.998%
     - 99.998%
     - 99.998%
     - 99.998%
   * - ``brownout``, response (at most 3 us)
     - 0.60 us
     - 1.18 us
     - 0.69 us
     - 1.06 us

The start-up miss
-----------------

With ff transistors and high resistors at 125 C the reference's currents are 17% below ff_hot's
(0.84 uA in the unit branch), and ``vref`` overshoots by 2% after the kick lets go (0.363 V at
18 us against 0.356 V) and then settles with the loop's slow tail: ``vg`` creeps from 0.994 V to
1.020 V over 20 us. ``vref`` comes within 1% at 20.7 us after ``en``, 0.7 us over the limit.
This was read from the waveform of the run's deck (``vref``, ``vg`` and the start-up's ``det``).
The two-rate start-up mends it (below).

Start-up
--------

The reference check changed the start-up (the kick ended on ``refok`` or on ``va``), and the
start-up then became the two-rate kick with CVA on ``va`` (design notes, "Reference").
``startup`` was run again at the four crossings for each, with ``signoff sim
crossings/crossings.toml startup --corner C --samples 0``, on commit f36364f and on commit
4c15c28. The other rows of the table above were not run again.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss_cold
     - ff_hot_low_supply
     - ss_cold_low_res
     - ff_hot_high_res
   * - ``startup``, ``vref`` within 1% (at most 20 us), commit f36364f
     - 15.5 us
     - 16.2 us
     - 16.6 us
     - **22.6 us, missed**
   * - ``startup``, ``vref`` within 1% (at most 20 us), commit 4c15c28
     - 13.6 us
     - 17.2 us
     - 10.3 us
     - 14.6 us

On commit f36364f ``vref`` overshot by 8% at ff_hot_high_res after the kick and settled with
the loop's slow tail. Three start-up cuts run at this crossing while the check was designed gave
22.5, 21.5 and 22.6 us (design failures, "Kick over-drove the core when it ended on refok
alone"). The two-rate start-up lands the core near its running current without that overshoot.

Detector trip at the ends of its spread
---------------------------------------

The diode of the supply detector has a source of +30 mV or -30 mV put in series with its gate
(``build/crossings/supply_detector_top.spice`` and ``_bottom.spice``, written by the Makefile
from the built netlist), which moves its trip up or down. The runs are at ss_cold.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - trip at the top
     - as drawn
     - trip at the bottom
   * - ``detector_sweep``, rising and falling trip
     - 1.396, 1.363 V
     - 1.355, 1.321 V
     - 1.304, 1.268 V
   * - ``detector_sweep``, hysteresis
     - 32.1 mV
     - 33.5 mV
     - 35.7 mV
   * - ``brownout``, response (at most 3 us)
     - 0.60 us
     - 0.60 us
     - 0.60 us
   * - ``ramp_10us``, highest ``rst_n`` while asserted (at most 10%)
     - 0.0032%
     - 0.0032%
     - 0.0031%
   * - ``ramp_10us``, release after the rising crossing (15 to 60 us)
     - 48.3 us
     - 48.4 us
     - 48.5 us
   * - ``wake``, valid time after ``en`` (at most 25 us)
     - 15.5 us
     - 15.4 us
     - 15.4 us

The "as drawn" column is the whole sign-off run of commit ebec0fa for the monitor's benches
and the ss_cold crossing above for ``detector_sweep``. Every row is met with the trip at either
end. At the bottom the falling trip, 1.268 V, lies 2 mV under the 1.27 V below which the
reference and the comparator are not held valid at ss_cold (design notes, "Supply detector");
no bench here holds the supply in that gap, so these runs say nothing of it.
