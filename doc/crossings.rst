Crossing runs
=============

``make crossings`` runs each block's shortest bench once, with the nominal devices, at the
crossings of the specification's ranges that the three locked corners do not cover. It is not
part of CI. The whole-monitor benches (``threshold``, ``supply_step``, ``brownout``,
``ramp_10us``, ``wake``) run the extracted threshold core; the block benches run the schematic
of their leaves. The figures below are from ``make crossings`` on commit acc40f5, 2026-12-22,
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
     - 5.34 uA
     - 6.59 uA
     - 7.17 uA
     - 5.03 uA
   * - ``bandgap_loop``, phase margin (at least 45 degrees)
     - 60.6
     - 66.6
     - 59.9
     - 67.4
   * - ``bandgap_loop``, drain room of the pair, of the tail
     - 658, 401 mV
     - 265, 927 mV
     - 656, 388 mV
     - 315, 1246 mV
   * - ``startup``, ``vref`` within 1% (at most 20 us)
     - 11.3 us
     - 11.6 us
     - 13.0 us
     - 17.8 us
   * - ``startup`` at 125 C, ``vref`` within 1% (at most 20 us)
     - 18.6 us
     - 11.6 us
     - 16.7 us
     - 17.8 us
   * - ``bandgap_ramp``, peak of ``vref`` on the 10 us ramp
     - 0.376 V
     - 0.357 V
     - 0.380 V
     - 0.376 V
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
     - 0.091%
     - 2.2%
     - 0.048%
     - 2.3%
   * - ``threshold``, falling threshold (1.385 to 1.535 V)
     - 1.4571 V
     - 1.4448 V
     - 1.4549 V
     - 1.4497 V
   * - ``threshold``, hysteresis (20 to 65 mV)
     - 42.7 mV
     - 45.7 mV
     - 43.1 mV
     - 44.9 mV
   * - ``threshold``, swing of ``vref`` (at most 5 mV)
     - 0.89 mV
     - 0.51 mV
     - 1.10 mV
     - 0.67 mV
   * - ``supply_step``, lowest ``rst_n`` (at least 90%)
     - 99.998%
     - 99.998%
     - 99.998%
     - 99.998%
   * - ``brownout``, response (at most 3 us)
     - 0.69 us
     - 1.15 us
     - 0.74 us
     - 1.08 us

The crossings take in the own row ``startup_hot``, so ``startup`` also runs at 125 C. At ff
transistors that is the crossing's own temperature.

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
     - 1.404, 1.372 V
     - 1.355, 1.321 V
     - 1.304, 1.268 V
   * - ``detector_sweep``, hysteresis
     - 31.9 mV
     - 33.5 mV
     - 35.7 mV
   * - ``brownout``, response (at most 3 us)
     - 0.69 us
     - 0.69 us
     - 0.69 us
   * - ``ramp_10us``, highest ``rst_n`` while asserted (at most 10%)
     - 0.0031%
     - 0.0031%
     - 0.0031%
   * - ``ramp_10us``, release after the rising crossing (15 to 60 us)
     - 43.6 us
     - 43.2 us
     - 43.1 us
   * - ``wake``, valid time after ``en`` (at most 25 us)
     - 18.5 us
     - 18.5 us
     - 18.5 us
   * - ``wake`` at 125 C, valid time after ``en`` (at most 25 us)
     - 21.5 us
     - 21.5 us
     - 21.5 us

The "as drawn" column is the whole sign-off run of commit acc40f5 for the monitor's benches
and the ss_cold crossing above for ``detector_sweep``. Every row is met with the trip at either
end. At the bottom the falling trip, 1.268 V, lies 2 mV under the 1.27 V below which the
reference and the comparator are not held valid at ss_cold (design notes, "Supply detector");
no bench here holds the supply in that gap, so these runs say nothing of it.
