Leoset datasheet
================

Leoset holds the 1.8 V logic domain of the sensor-interface chip in reset from power-up until
the supply is above its rising threshold and the reference has had headroom and time to settle,
and asserts reset again on a brown-out. Its active-low output ``rst_n`` loads the chip's 32-bit
command register with the idle frame. The falling threshold is 1.46 V within ±75 mV, untrimmed,
for a supply of 1.62 to 1.98 V from -40 to 125 C. The threshold core (reference, divider and
comparator, with the reference check) is drawn, and you receive it as a Magic script with its
extracted netlist checked against the schematic. The supply detector, the timers, the
qualification logic and the output stage are schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``
     - supply
     - Monitored 1.8 V domain, 1.62 to 1.98 V in operation
   * - ``vss``
     - ground
     -
   * - ``en``
     - input
     - Monitor enable at ``vdd`` level. Low turns off the reference, divider, comparator and
       timers. The detector and the output latch stay powered, so ``rst_n`` keeps its state.
   * - ``rst_n``
     - output
     - Active-low reset to the command register's flip-flops, at ``vdd`` level when released
   * - ``vref``
     - output
     - Reference, for test only, loaded by at most 1 pF

Operation
---------

At power-up an LVT NMOS whose gate follows the supply holds ``rst_n`` low, so no logic has to
work yet. When the supply detector reports headroom, the settle timer starts. The release timer
runs only while the comparator reads "above" and the reference check reports that the
reference's core runs (``refok``), so every "below" and every moment without ``refok``
restarts it, and the release delay counts from the last time the supply was seen below the
rising threshold with a running reference. Reset is released when headroom, the settle time and
the release delay have all been reached, ``refok`` is high and the comparator reads "above".
While reset is asserted the divider's rising tap is selected, and while it is released the
falling tap is selected, which gives the hysteresis.

Once the settle time has run, a "below" or a low ``refok`` asserts reset at once. A loss of
headroom asserts it in any mode. With ``en`` low the reference, divider, comparator, reference
check and timers are off and only the detector guards the register, so a supply dip is seen
only if it falls below the detector's falling trip (see below). At wake, ``rst_n`` keeps its
state until the settle time has run, and from then on the comparator and the reference check
guard again.

::

   vdd     __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   en      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾‾‾
   rst_n   ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
             |<-tREL->|              |tBO|  |<-tREL->|             |<-tV->|
           power-up               brown-out             sleep    wake (guarded again)

``tREL`` is the release delay after the supply crosses the rising threshold, ``tBO`` the
brown-out response after it crosses the falling threshold, and ``tV`` the time after ``en``
rises until the output is valid and the comparator guards again.

.. image:: power_up.png

Supply and ``rst_n`` on the 10 us and 1 ms power-up ramps at tt, extracted threshold core, from
the ``ramp_10us`` and ``ramp_1ms`` runs of the whole sign-off of commit acc40f5.

.. image:: brownout.png

Supply and ``rst_n`` on a step from 1.8 V to 1.30 V with a 1 us edge at tt, extracted threshold
core, from the ``brownout`` run of the whole sign-off of commit acc40f5.

.. image:: power_cycle_tt.png

The whole circuit with the synthesised register at tt: power-up, a frame written at 1 MHz, a
step to 1.30 V and back, from the ``power_cycle`` run of the whole sign-off of commit acc40f5.

Command register
----------------

``sdin`` is sampled on the rising edge of ``sclk``, most significant bit first. After exactly 32
data edges, the controller raises ``load`` for a separate 33rd rising edge of ``sclk``. That edge
shifts and counts no bit, takes the frame if its parity is even and its chip ID matches, and
clears the bit count. A load after any other number of bits sets ``parity_error`` and keeps the
stored command. ``load`` must be low on every data edge. ``rst_n`` low loads the idle frame
(``0xA0000000`` with the default ``CHIP_ID`` and ``CHANNEL_ID``) and clears the shift register
and the count, also in the middle of a frame. The fields are listed in the README.

::

   sclk   _|‾|_|‾|_ ... _|‾|_|‾|_
   sdin   <b31><b30> ... <b0 >
   load   ______________ ... ____|‾‾‾|__
                                 ^ 33rd edge: frame taken, count cleared

The register runs at up to 10 MHz. Drive ``sdin``, ``load`` and the release of ``rst_n`` so
that they change between 2 and 40 ns after a rising edge of ``sclk``. That is the budget with
which its flow times it at the slow corner (ss, 1.35 V, -40 C) and the fast corner (ff, 1.95 V,
-40 C) with a 5% derate.

Characteristics
---------------

The minimum and maximum are taken over the three corners (tt at 1.8 V and 27 C, ss at 1.62 V
and -40 C with high resistors and capacitors, ff at 1.98 V and 125 C with low ones) and, where
named, over 20 mismatch samples at each. The typical figure is tt, the mean of its samples where
there are samples. Unless another run is named, every figure comes from the whole sign-off of
commit acc40f5 (``signoff run`` in a fresh clone, SIGNOFF PASS), and its source is the extracted threshold core with the
other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Falling threshold
     - 1.417
     - 1.454
     - 1.472
     - V
     - ``threshold``, 20 samples a corner
   * - Hysteresis
     - 41.7
     - 43.2
     - 46.9
     - mV
     - ``threshold``, 20 samples a corner
   * - Release delay after the rising crossing, 10 us ramp
     - 30.1
     - 38.5
     - 43.2
     - us
     - ``ramp_10us``
   * - Release delay after the rising crossing, 1 ms ramp
     - 20.2
     - 27.6
     - 35.0
     - us
     - ``ramp_1ms``
   * - Highest reset level from 0.9 V until the release, 10 us and 1 ms ramps
     -
     - 0.007
     - 0.012
     - % of vdd
     - ``ramp_10us``, ``ramp_1ms``
   * - Brown-out response, 1.8 V to 1.30 V in 1 us, from the 1.535 V crossing
     - 0.69
     - 0.80
     - 1.15
     - us
     - ``brownout``
   * - Hold at 1.30 V that a dip with 1 us edges needs to assert reset
     - 0
     - 0
     - 0.094
     - us
     - ``dip`` (see below)
   * - Output valid after ``en`` at 1.62 V, ``vref`` back within 1%
     - 15.9
     - 15.9
     - 18.5
     - us
     - ``wake``
   * - Output valid after ``en`` at 1.62 V, tt and ff transistors at -40 C
     - 16.3
     -
     - 17.4
     - us
     - ``wake``
   * - Output valid after ``en`` at 1.62 V, tt and ss transistors at 125 C
     - 19.7
     -
     - 21.5
     - us
     - ``wake``
   * - ``refok`` before the end of the settle time at a wake at 1.62 V
     - 3.9
     - 6.3
     - 9.2
     - us
     - ``wake``
   * - Supply at which ``refok`` rises on a 0.9 ms ramp, core alone
     - 0.77
     - 0.92
     - 1.10
     - V
     - ``refok_ramp``, 5 samples a corner
   * - Supply current, ``en`` high, 1.8 V, 27 C
     -
     - 7.93
     -
     - uA
     - ``current``
   * - Supply current, ``en`` low, 1.8 V, 27 C
     -
     - 0.151
     -
     - uA
     - ``current_supply`` (see below)
   * - Reference ``vref`` after start-up at 1.62 V
     - 0.352
     - 0.357
     - 0.360
     - V
     - ``startup``, 5 samples a corner, schematic
   * - Reference start-up to 1% after ``en`` at 1.62 V
     - 11.3
     - 13.3
     - 13.3
     - us
     - ``startup``, schematic
   * - Reference start-up to 1% after ``en`` at 1.62 V, tt and ss transistors at 125 C
     - 16.6
     -
     - 18.6
     - us
     - ``startup``, schematic
   * - Phase margin of the reference loop
     - 56.1
     - 64.4
     - 69.0
     - deg
     - ``bandgap_loop``, 20 samples a corner, schematic
   * - Falling threshold of the model less that of the core
     - 0.46
     - 0.46
     - 1.28
     - mV
     - ``model``, model against the extracted core
   * - Register slack at 10 MHz, slow and fast corners
     - 0.25
     -
     - 1.87
     - ns
     - ``flow``, routed netlist

Every row of the specification is met. The wake keeps ``rst_n`` released with typical and fast
transistors at -40 C and in four mismatch samples at tt, and the output is valid within 21.5 us
with typical and slow transistors at 125 C. Neither stretch figure is met. The threshold's
±40 mV is missed in 2 of the 60 samples, both at ff_hot, by up to 2.8 mV (1.417 V). A change of
the drawn core reorders its extracted devices and with them the kit's mismatch draws of each
fixed seed, so the samples differ from those of earlier runs. The nominal falling threshold at
ff_hot is 1.4448 V, as before the last change (the extracted core's figure in the ``model``
bench). Outside CI, the reference's start-up takes 11.3 to 17.8 us at the four crossings of
``make crossings``, and 16.7 to 18.6 us at their slow corners at 125 C, each under the 20 us of
the specification.

.. image:: threshold_fall.png

Falling threshold at each corner over 20 mismatch samples, extracted threshold core, whole
sign-off of commit acc40f5.

Guarding while ``en`` is low
----------------------------

While ``en`` is low the supply detector alone guards the register. It reports headroom above its
rising trip and withdraws it below its falling trip, and a loss of headroom asserts reset in any
mode. A supply dip that stays above the falling trip while ``en`` is low leaves ``rst_n`` as it
was, so you must wake the monitor (and let its settle time run) before you rely on the register
after a dip in sleep. The trips below come from the ``detector_sweep`` bench, run by ``make
datasheet-benches`` on commit 05c3824 at each corner on the detector's schematic alone, which
ramps its supply from 0 to 1.8 V and back at 1 V/ms through 10 Ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising trip
     - Falling trip
     - Hysteresis
   * - tt
     - 1.069 V
     - 1.028 V
     - 40.7 mV
   * - ss_cold
     - 1.355 V
     - 1.321 V
     - 33.5 mV
   * - ff_hot
     - 0.711 V
     - 0.667 V
     - 43.5 mV

At ff_hot the detector reports headroom already at 0.71 V, below the 0.9 V from which the
specification holds reset asserted on power-up. From there the comparator, the reference check
and the timers hold reset on a power-up ramp, and the reference check keeps reset asserted
while the reference's core has not started.

Brown-out dips
--------------

A dip of the supply from 1.8 V to 1.30 V with 1 us edges, the brown-out edge of the
specification, asserts reset at tt and ss_cold even when the supply turns back as soon as it
reaches 1.30 V. At ff_hot the supply must stay at 1.30 V for 0.094 us, and a hold of 0.078 us left
``rst_n`` at 99.95% of the supply. The ``dip`` bench, run by hand at each corner on the whole
circuit with the extracted threshold core, searches the hold by bisection with a fresh power-up
for each run (``signoff sim signoff/leoset.toml dip --corner C --samples 0`` on commit 05c3824,
as ``make datasheet-benches`` runs it). Commit acc40f5 differs from it in the release timer's
bias leg (0.42/6 instead of 0.42/4), which sets the release delay, in the reference's start-up
and the capacitor on ``va``, which act while the reference starts, and in the smaller CG on the
mirrors' gates. The first two take no part in the assertion. CG moved the ``brownout`` response
by at most 0.005 us at the three corners. The dips were not run again. Reset counts as asserted once ``rst_n`` is below 10% of the
supply. Dips with faster edges were not searched.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest hold at 1.30 V that asserts reset
     - Longest hold that does not
     - Reset asserted after the start of the dip
   * - tt
     - none needed
     - none
     - 1.29 us
   * - ss_cold
     - none needed
     - none
     - 1.18 us
   * - ff_hot
     - 0.094 us
     - 0.078 us
     - 1.66 us

Supply current
--------------

The supply current at 27 C comes from the ``current_supply`` bench, run by ``make
datasheet-benches`` on commit 05c3824 (run one at a time by hand, as that target runs it) at tt
on the whole circuit with the extracted threshold core. The supply steps from 0.9 V to 1.98 V. At each level ``en`` is high for 150 us and then
low for 250 us, and the current is averaged over the last 50 us of each part. With ``en`` low,
``rst_n`` keeps the state it had. The figure at 1.8 V with ``en`` high equals the ``current`` row
of the sign-off of commit acc40f5 (7.93 uA). In the ``wake`` runs at tt of commits bb1a1b9 and
4c15c28 the monitor draws 7.76 uA with ``en`` high and 0.132 uA with it low at 1.62 V, the same
to 1 nA, so the two-rate start-up draws no current once it has ended. ``current_supply`` was not
run again.

.. list-table::
   :header-rows: 1

   * - Supply
     - ``en`` high
     - ``en`` low
   * - 1.62 V
     - 7.76 uA
     - 0.131 uA
   * - 1.80 V
     - 7.93 uA
     - 0.151 uA
   * - 1.98 V
     - 8.09 uA
     - 0.172 uA

Below the rising threshold reset is asserted and the comparator reads "below", which draws about
0.9 uA more (8.55 uA at 1.48 V against 7.69 uA at 1.55 V after release). While the timers run
out at power-up, the slow ramps on their capacitors pass through the Schmitt triggers'
switching region, which draws crossover current. In the ``brownout`` run at tt of the whole
sign-off of commit 05c3824 the current averages 10.8 uA over the 30 us before the release (8 to
16 uA over 5 us windows), with a peak of 0.23 mA for about 20 ns at the release itself, as the
latch and ``rst_n`` switch. The supply current row of the specification is a settled figure and
does not include this.

.. image:: supply_current.png

Supply current against the supply with ``en`` high and low, ``current_supply`` at tt.

Layout
------

.. image:: threshold_core_layout.png

The threshold core as drawn by ``layout/threshold_core.tcl``: the pnp array, the mirrors and
the amplifier pair in common-centroid arrays, the divider interdigitated with dummies, and the
comparator pair cross-coupled. ``signoff run signoff/threshold_core.toml`` checks its DRC, its
LVS against the schematic and its falling threshold on the extracted netlist.
