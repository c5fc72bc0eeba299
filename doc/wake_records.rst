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

Seed 20261221, 10,000 cycles, commit f36364f. The records come from the model, with its parameters from
block runs on the schematic leaves. The typical run (``make wake-records``) uses the model's
default parameters, which are those of the model bench at tt. The other two use the parameter
files that the model bench wrote at ss_cold and ff_hot in the whole sign-off of commit f36364f
(see the design notes, "Real-number model"), passed as ``PARAMS``. Each run took a few seconds
and simulated about 4 s of operation.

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
     - 0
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

At ss_cold one release came at 2096.9 ms with the supply at 1.35 V, as a sag fell through the
falling threshold: the release timer ran out inside the comparator's decision time (0.54 us at
ss_cold), before its "below" arrived. With the parameters of the sign-off of commit 05c3824,
whose release delay at ss_cold was 10% shorter, the same seed gave no false release. This race
has not been looked into further, and it stands in ``signoff/pending``.

At ff_hot the detector trips at 0.67 V on a falling supply, so 169 dips while asleep that
reached between 0.67 and 0.9 V left ``rst_n`` high. That is the documented behaviour while
``en`` is low (see the detector's trips in the datasheet), and it is not counted as a miss.

What the model leaves out
-------------------------

The model holds the reference's start-up as a delay, and its headroom, ``refok`` and the
comparator's bias as supply levels read on a slow ramp. Below ``VDD_REF_MIN`` its ``vref`` is
0 V, so its comparator reads "above" there as the transistors' does while the core is off, and
only ``refok`` holds reset. It does not show how far ``vref`` has come between the core's start
and ``VDD_REF_MIN``, and its ``refok`` comes 0.6 to 1.6 us earlier after ``en`` than the
transistors'. Its valid time is the settle timer alone, 1 to 3 us shorter than the ``wake``
bench's figure on transistors, which also holds the logic and the comparator's first decision.
The records above say that the qualification logic and its timers handle every sequence drawn,
on the thresholds and delays of the blocks at each corner, and not more.
