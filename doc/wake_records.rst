Wake records
============

The chip sleeps most of the time and wakes fast, so the monitor is run through long
duty-cycled wake sequences on its real-number model (``model/leoset.sv``). You run them with
``make wake-records``, outside CI. The sequence and its checks are in ``model/wake_tb.sv``, and
``tools/wake_records.py`` runs it in Icarus and fails when a run does not finish, when a count is
missing, or when any release is false or any assertion is missed.

Each cycle sleeps with ``en`` low for 20 to 300 us, wakes, and stays awake for 10 to 200 us.
Every draw comes from one fixed seed. Now and then the supply does one of the following:

- dips to between 0.2 and 1.6 V while asleep (10% of cycles),
- sags to between 1.0 and 1.62 V for 0.2 to 50 us with 1 us edges while awake (30%),
- falls to 0 V and comes back to a new level between 1.62 and 1.98 V, on a 10 us or a 1 ms ramp,
  asleep (3%) or awake (3%).

The checks hold the model to the specification's limits, not to its own thresholds:

- A release is false if ``en`` is low, if the supply is below 1.405 V (the lowest falling
  threshold plus the least hysteresis), or if the supply was below 1.405 V less than 15 us
  before.
- An assertion is missed if the supply stays below 1.385 V with ``en`` high for 3 us while
  ``rst_n`` is high, or if ``rst_n`` is high as the supply comes back through 0.9 V after it
  fell below 0.9 V with ``en`` high.
- An assertion is false if ``rst_n`` falls after the supply has been at 1.62 V or more for
  100 us.
- The valid time of a wake is the time from ``en`` to the end of the settle time, for a wake
  that starts released and stays released. The worst one is recorded.
- While ``en`` is low only the supply detector guards the register. A dip below 0.9 V that the
  detector does not see, so that ``rst_n`` stays high, is counted apart as "kept through dips".

Records
-------

Seed 20261221, 10,000 cycles, commit acc40f5. The records come from the model, with its
parameters from block runs on the schematic leaves. The typical run (``make wake-records``) uses
the model's default parameters, which are those of the model bench at tt rounded to three or four
digits. The other two use the parameter files that the model bench wrote at ss_cold and ff_hot
in the whole sign-off of commit acc40f5 (see the design notes, "Real-number model"), passed as
``PARAMS``. Each run took a few seconds and simulated about 4 s of operation.

.. list-table::
   :header-rows: 1

   * - Count
     - tt
     - ss_cold
     - ff_hot
   * - Wakes
     - 10,000
     - 10,000
     - 10,000
   * - Wakes timed (released throughout)
     - 9,159
     - 8,959
     - 9,404
   * - Sags while awake, of them below 1.385 V
     - 2,983, 1,863
     - 2,983, 1,863
     - 2,983, 1,863
   * - Dips while asleep
     - 963
     - 963
     - 963
   * - Power cycles on 1 ms and 10 us ramps
     - 269 and 308
     - 269 and 308
     - 269 and 308
   * - False releases
     - 1
     - 1
     - 0
   * - Missed assertions
     - 0
     - 0
     - 0
   * - False assertions
     - 0
     - 0
     - 0
   * - Kept through dips while asleep
     - 0
     - 0
     - 169
   * - Worst valid time after ``en``
     - 12.4 us
     - 14.9 us
     - 10.0 us

At tt one release came at 915.0 ms with the supply at 1.28 V, and at ss_cold one at 1851.0 ms
with the supply at 1.39 V, each as a sag fell through the falling threshold. The release timer
ran out inside the comparator's decision time (0.62 us at tt, 0.54 us at ss_cold), before its
"below" arrived. This race stands in ``signoff/pending``.

Whether a run catches the race depends on where each release falls among the fixed draws of
its seed. The parameter file of the tt sign-off run, which the defaults only round, gives no
false release on the same seed. Over 60 seeds (20261221 to 20261280) at tt, with the other
parameters kept, a ``T_REF_START`` of 3.8, 4.29, 4.5, 4.8, 5.23, 5.6 and 6.2 us gave 29, 29,
24, 18, 21, 25 and 22 false releases, with no trend.

At ff_hot the detector trips at 0.67 V on a falling supply, so 169 dips while asleep that
reached between 0.67 and 0.9 V left ``rst_n`` high. That is the documented behaviour while
``en`` is low (see the detector's trips in the datasheet), and it is not counted as a miss.

What the model leaves out
-------------------------

The model holds the reference's start-up as a delay, and its headroom, ``refok`` and the
comparator's bias as supply levels read on a slow ramp. Below ``VDD_REF_MIN`` its ``vref`` is
0 V, so its comparator reads "above" there as the transistors' does while the core is off, and
only ``refok`` holds reset. It does not show how far ``vref`` has come between the core's start
and ``VDD_REF_MIN``, and its ``refok`` comes 1.7 to 2.6 us earlier after ``en`` than the
transistors'. Its valid time is the settle timer alone, 1 to 3 us shorter than the ``wake``
bench's figure on transistors, which also holds the logic and the comparator's first decision.
The records above say that the qualification logic and its timers handle every sequence drawn,
on the thresholds and delays of the blocks at each corner, and not more.
