Leoset datasheet
================

Leoset holds the 1.8 V logic domain in reset from power-up until the supply is above its
rising threshold and the reference has had headroom and time to settle, and asserts reset again
on a brown-out. Its active-low output ``rst_n`` loads the command register with the idle frame.
Every figure here is untrimmed. The threshold core (reference, divider and comparator) is drawn,
and the whole-circuit figures come from its extracted netlist with the other blocks as
schematics. The run that made each figure is named beside it.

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
     - Active-low reset to the command register's flip-flops
   * - ``vref``
     - output
     - Reference, for test only, loaded by at most 1 pF

Operation
---------

At power-up an LVT NMOS whose gate follows the supply holds ``rst_n`` low from about 0.5 V, so
no logic has to work yet. When the supply detector reports headroom, the settle timer and the
release timer start. Every raw "below" of the comparator restarts the release timer. Reset is
released when headroom, the settle time and the release delay have all been reached and the
comparator reads "above". While reset is asserted the divider's rising tap is selected, and
while it is released the falling tap is selected, which gives the hysteresis and keeps a
starting reference from causing a false reset at wake.

A "below" after the settle time asserts reset at once, and so does a loss of headroom in any
mode. With ``en`` low the monitor draws only the detector's and the latch's current.

Characteristics
---------------

The measured characteristics, with their limits and the corners at which each was run, are in
the results table of the README, which is written from one whole sign-off run and names it.
Rows that are not met yet, with their best figures and reasons, are in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply in operation
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Falling threshold, specification
     - 1.385 to 1.535 V, untrimmed
   * - Hysteresis, specification
     - 20 to 65 mV
   * - Divider tap ratios, falling and rising
     - 0.2443 and 0.2373 of the supply
   * - Reference ``vref``, nominal
     - 0.355 V
   * - Release delay, specification
     - 15 to 60 us after the rising crossing
   * - Brown-out response, specification
     - 3 us after the falling crossing of a 1 us step to 1.30 V
   * - Output valid after ``en``, specification
     - 25 us at 1.62 V
   * - Enabled supply current, specification
     - 12 uA at 1.8 V and 27 C

Command register interface
--------------------------

``sdin`` is sampled on the rising edge of ``sclk``, most significant bit first. After exactly 32
data edges, the controller raises ``load`` for a separate 33rd rising edge of ``sclk``. That edge
shifts and counts no bit, takes the frame if its parity is even and its chip ID matches, and
clears the bit count. A load after any other number of bits sets ``parity_error`` and keeps the
stored command. ``load`` must be low on every data edge. The benches clock the register at
1 MHz, and the register is timed by its flow at 10 MHz.

::

   sclk   _|‾|_|‾|_ ... _|‾|_|‾|_
   sdin   <b31><b30> ... <b0 >
   load   ______________ ... ____|‾‾‾|__
                                 ^ 33rd edge: frame taken, count cleared

Typical power cycle
-------------------

.. image:: power_cycle_tt.png

Supply and ``rst_n`` at tt in the ``power_cycle`` bench: power-up, a frame written at 1 MHz, a
step to 1.30 V and back.
