Design failures
===============

Each failure met while the first cut was designed, with its cause and its fix. Runs are at tt
on the schematic unless a corner is named.

Reference
---------

Start-up never released
   The injector's gate could only fall to the sense pair's common source, about 0.25 V,
   where an LVT NMOS still conducts. The injector is now an nfet_01v8.

Start-up sense too close to normal operation
   The sense pair ran in moderate inversion and tripped at about 90% of the normal drop across
   R1, which fails at ss, -40 C. A wider pair with a 2:1 width ratio and a weaker pull-up now
   trips near a quarter of the normal 84 mV.

Input pair short of drain room at ff, 125 C
   The pair had 64 mV of source-drain voltage and the amplifier 40 dB. Wider LVT loads (12/6)
   and a 15/14 pair give 164 mV and 63 dB (``bandgap_loop`` at ff_hot).

Phase margin of 38 degrees
   The first compensation was too small. A larger MIM capacitor with a series resistor gave
   72 degrees, and after the loop was made faster for start-up, 58 degrees.

Start-up fought the loop
   Injecting into the mirror gates fought the Miller capacitor, and an unlimited follower into
   the first-stage output pulled ``vg`` to 0.2 V, so ``vref`` reached 1.5 V at ss_cold. The
   injection is now current-limited and the sense is held off while ``en`` is low.

Slow start-up, 32 us at tt
   The amplifier bias came up through about 21 MOhm, and lifting the first-stage output only
   passed the injected current on to the load mirror. A MIM capacitor from the inverted enable
   now kicks the bias (0.2 us), and the start-up sinks current directly from ``vg``
   (``startup``: 13.4 us at tt).

False state at ff, 125 C
   An LVT PMOS holding ``det`` high while disabled leaked 24 nA with its gate at ``vdd`` and
   kept the sink on, so the reference latched with ``vref`` at 1.89 V. That device and the
   enable inverter are now standard-threshold.

Start-up limit cycle on a supply ramp
   With ``en`` tied to a supply ramped to 1.8 V in 10 us, the reference cycled with a period
   of about 25 us, ``vref`` between 0.28 and 0.58 V, and the threshold bench saw the comparator
   toggle every 3 us. The pnp array's capacitance made ``vq`` lag ``vb`` when the core current
   fell fast, so the drop across R1 looked like a stopped core while 75% of the current still
   flowed, and each kick overshot. A copy of the core current now holds the sense off while the
   core conducts, and a two-inverter buffer gives the kick full swing (``bandgap_ramp``).

Core stuck at 1.30 V and after the 10 us ramp at ss_cold
   With the current copy added, the weak sense pull-up left ``det`` at 0.67 to 1.0 V, and the
   kick was too weak to restart a core whose pnps were off. A stronger pull-up, half the sense
   tail and the full-swing buffer fixed both (``bandgap_ramp``).

Reference collapsed on a supply step
   On a step from 1.8 V to 1.30 V in 1 us ``vref`` fell to 0.09 V and took 14 us to
   recover, so the comparator missed the brown-out by 13.5 us (``brownout``). The Miller
   capacitor joined ``vg``, which must follow the supply, to the first-stage output of a PMOS
   input pair, which is referenced to ground. The step pulled about 400 nA out of that node
   against a 150 nA tail, and the second stage let go. Decoupling ``vg`` and the amplifier bias
   to the supply, a four times larger tail, a quarter of the capacitor, and cascode compensation
   (21% dip) were tried first. The fix turns the amplifier over: an NMOS input pair on the core's
   branch tops, a PMOS mirror, a PMOS second stage, and the capacitor between two nodes that both
   follow the supply (``bandgap_ramp``: 1.7% dip at tt).

Supply-dependent bias of the new amplifier
   With its tail and sink fed from a resistor, the turned-over amplifier still dipped 18%,
   because the resistor's current falls 37% on the step. A copy of the core current as the
   sink's bias gave a local positive loop and 40 degrees of phase margin. The tail and the sink
   now take their gates from the core node ``va`` with a resistor under each source.

Start-up fought by the new output stage
   With the kick sinking only from ``vg``, the PMOS second stage sourced what the kick sank, and
   the core stayed under-current for 30 us. The kick now also pulls the first-stage load node
   down so the second stage lets go (``startup``: 12.9 us at tt).

Phase margin and start-up at ff, 125 C
   The tail current, set by the base-emitter voltage less a gate-source voltage over a resistor,
   fell by about half from ss_cold to ff_hot, and the loop's unity-gain frequency five times. At
   ff_hot the phase margin was 43.9 degrees and the start-up took 32.7 us. A larger nulling
   resistor with a larger capacitor gave 58 degrees at ff_hot but rang at ss_cold (35 degrees),
   and a smaller second stage gave 48.9 degrees at ff_hot but 37.7 at ss_cold. The reference was
   then redesigned (see "Second reference design" below).

Reference oscillates in some mismatch samples
   In the ``threshold`` run with 20 samples at each corner, one sample at tt and three at
   ss_cold made 6 to 70 comparator decisions where two are expected, with ``vref`` swinging by
   up to 0.15 V, and seven samples lifted ``vref`` so far that the comparator never read
   "above". The two-stage amplifier's phase margin was 50.9 degrees at ss_cold before mismatch.
   The device that left its region is given in the design notes (reference, first design). The
   second design below has 61.8 to 70.4 degrees in every sample at every corner.

Second reference design
   The amplifier is now a single-stage symmetric OTA whose output is the mirror gates ``vg``, so
   the dominant pole is that node's own capacitance to the supply (a 30 x 30 um MIM). Its tail
   is a leg of the core's own mirror, so the crossover follows the core current across corners.
   The pair senses split-resistor taps (f = 0.571) on the branch tops, which leaves the pair
   0.3 V of drain room at ff, 125 C. Source degeneration under the mirrors (0.18 V) and under
   the amplifier's loads (0.1 and 0.25 V) sets the matching.

Core landing on the balance with the pnps off
   With equal degeneration under M1 and M2, the operating point of ``bandgap_loop`` at ff_hot
   landed on the balance where both branches are resistive and the pnps nearly off, which the
   loop bench read as a running reference with no gain. RS1 is now 2% shorter than RS2 and RS3,
   so that balance is no longer an equilibrium of the loop, and the loop bench refuses an
   operating point with ``vref`` outside 0.3 to 0.4 V.

Second stable state with an amplifier offset at ff, 125 C
   With the kick's release device MV at 40/1, the kick let go once ``va`` reached about 0.3 V at
   ff, 125 C, below the 0.47 V of the running core. A 1 ms ramp with -3 mV added at the
   amplifier's input then left the core at ``vref`` = 0.09 V, with ``va`` at 0.31 V. A 5% or 7%
   imbalance of RS1 moved the limit only to -3.5 and -5 mV. MV is now 12/1, so ``det`` falls only
   once ``va`` nears its running value. The core then starts with offsets of -8 to +8 mV at
   every corner on a 1 ms ramp and from ``en``, and it first fails at -12 mV at ff, 125 C (scratch
   runs of the three leaves with a source in series with the input). The start-up takes 1 to 3 us
   longer.

Reset released at 1.05 V on a 1 ms ramp at ff, 125 C (open)
   On the 1 ms ramp at ff_hot (drawn core), ``above`` rose at 0.85 V and reset was released at
   about 1.05 V, 247 us before the rising crossing, then asserted again at 1.25 V. The supply
   detector trips at 0.67 V at ff, 125 C, and the settle timer ends soon after, but the reference
   only reaches regulation at 1.23 V on a slow ramp there: below that the core sits in a
   low-current state (``va`` 0.11 to 0.34 V, ``vref`` 0.03 to 0.10 V), in which the amplifier's
   pair has no drain room, and the kick's release device MV (LVT, on ``va``) already conducts at
   125 C, so the start-up does not fire. Three changes were run on the core alone (a 1.98 V/ms
   ramp at ff, 125 C; scratch decks):

   1. MV as a standard-threshold nfet of 10/1: the core regulates from 0.85 V, and ``above`` is
      falsely high from 0.72 to 0.86 V (0.78 to 1.29 V before). The start-up at ss_cold grows
      to about 20.6 us.
   2. The same with ``det`` forcing the comparator's second stage low: 0.75 to 0.86 V, because
      ``det`` falls once ``va`` reaches 0.24 V at 0.76 V of supply, before ``vref`` is valid.
   3. The same with a pull-up of two devices instead of four: 0.72 to 0.85 V.

   None closes the gap, because the detector's PMOS diode loses more of its trip with process and
   temperature than the reference loses of its need. The fix needs a change of the architecture,
   a detector that tracks the reference's headroom or a flag of a valid reference in the
   qualification, which is to be reviewed before it is built. The rows ``hold_ramp_1ms`` and
   ``release_delay_1ms`` stand in ``signoff/pending`` at ff_hot.

Start-up at ff, 125 C with high resistors
   In ``make crossings`` the reference came within 1% of its value 20.7 us after ``en`` with ff
   transistors and high resistors at 125 C, over the 20 us limit. Its currents are 17% below
   ff_hot's; ``vref`` overshoots 2% after the kick lets go and settles with the loop's slow
   tail. The two-rate start-up (below, "False reset at a wake at -40 C") brings it to 14.6 us.

Larger amplifier devices for matching
   The amplifier's pair, loads and folding mirror give about 9.9 mV of the threshold's sigma.
   Loads of 40/20 and folding devices of 20/20 (four times the area) cut the phase margin to
   35 to 43 degrees, and with a 200/20 pair as well to 26 to 31 degrees, because the mirror
   poles move under the crossover. The sizes were kept, and the divider and the comparator were
   made larger instead (threshold budget in the design notes).

Sensing path
------------

No model for a 30 um channel
   The kit's models that signoff loads stop at L = 20 um for the LVT devices. The comparator's
   mirror is now 8/20.

Leakage at ff, 125 C
   A minimum pfet_01v8_lvt switch on the comparator's bias leaked 0.74 uA and starved the
   mirror, and the LVT logic drew about 1.6 uA. Switches and logic are now standard-threshold.

Comparator second stage at ff, 125 C
   The first-stage output cannot rise above the tail, so a weak second-stage NMOS left its
   output at mid-rail. A second-stage NMOS with twice the mirror's W/L, matched to its current
   density, fixed it without a large systematic offset.

Tap capacitor over-compensated
   The comparator's 40/20 input pair loads the tap with a few pF behind about 0.7 MOhm, so the
   tap lags a fast supply step by microseconds. A 25 x 25 um MIM from ``vdd`` to the tap gave a
   high-frequency tap ratio of 0.55 against 0.24, and in-range steps (1.98 V to 1.62 V in 1 us)
   would have reset the chip. With 1p41 segments the step response of the core alone was
   swept over 0, 8 to 22 um: 12 um left the brown-out response at 2.2 to 3.3 us, 22 um tripped
   on a step to 1.55 V at ss. The capacitor is 20 x 20 um, and the own row
   ``supply_step_no_reset`` holds every sample through the largest in-range step.

Brown-out response on the extracted core
   The first extraction of the new core gave 3.69 us at ff_hot (2.15 us on the schematic). On
   the step the comparator's tail follows the falling tap and pulls ``vref`` down 80 mV through
   the pair's gate capacitance, and the first stage then slews with 15 to 20 mV of overdrive.
   A 50 x 50 um MIM from ``vref`` to ``vss``, a second-stage NMOS of 1/1.25 (a tenth of the gate
   area) and twice the comparator bias brought the core alone from 1.49 to 0.83 us at ff_hot on
   the schematic (scratch runs).

Supply current over the stretch figure
   Doubling the comparator's bias for the brown-out response raised the enabled current at
   1.8 V and 27 C to 8.16 uA (``current`` at tt in the whole sign-off run), under the 10 uA limit
   and over the 5 uA stretch figure. The sign-off prints the stretch miss as a note; the
   stretch figure is not met and is not pursued in this design.

Comparator output toggling at its decision
   On the slow sweep of ``threshold`` the second-stage output ``o2`` crossed the NAND's
   threshold at about 0.26 V/us, so the edge of ``above`` kicked it back and ``above`` toggled
   for 50 to 120 ns (three decisions in 2 of 20 samples at ff_hot, and at tt nominal after the
   comparator was made faster). A 0.2 uA pull-up on ``o2``, switched by ``nb`` while ``above``
   is high, lets the second stage snap over (MPH1, MPH2).


Detector trips too low
   An LVT sense NMOS tripped the detector near 0.8 V at tt. A standard-threshold sense device,
   a retuned diode width and a 2 MOhm hysteresis resistor put the falling trip at ss_cold at
   1.321 V with about 34 mV of hysteresis (``detector_sweep`` at ss_cold).

Timers, logic and output
------------------------

Schmitt threshold too high
   The feedback NMOS was stronger than the input NMOS, so the trip was 1.42 V and the release
   delay 46 us. A 1/1 input pair and a 0.42/2 feedback device give 0.94 V and 32.6 us
   (``timer_op``).

Keeper lost the race with an undriven ``hold``
   On a ramp the reset pull-up charged ``rst_n`` to the supply before the keeper lifted
   ``hold``. A 0.2 pF MIM capacitor from ``hold`` to ``vdd`` makes ``hold`` follow the ramp
   (``output_op``: 0.003% of the supply).

LVT leakage at ff, 125 C
   The NOR pull-ups leaked 50 nA per cleared timer, ``qualify`` up to 1.4 uA and the output
   stage 308 nA. Longer channels brought these to 2.5 nA, 98 nA and 29 nA.

Timer ``done`` rising at very low supply
   It reached 0.23 V at a 0.4 V supply because an LVT pull-up beat a standard NMOS below
   threshold. An LVT NMOS in the NOR brought it to 0.14 V, and it is not gone below 0.5 V.

Benches and simulation
----------------------

False operating point in the divider
   On some supply ramps the whole circuit settled with the divider string at up to 3,600 V
   inside, segments past the zero of the res_xhigh_po model's voltage coefficient, and 2 to
   4.5 mA flowing back into the supply pin. On the 1 ms ramp at tt the run left the true
   solution at 780.83 us, with the supply at 0.686 V. Newton failed four times on the step where
   the reference starts, and ngspice cut the step by 8 each time, down to 0.24 ns. ngspice starts
   each retry from the failed iterate, and the res_xhigh_po body is a behavioural source without
   limiting, so the string's inner nodes, which held nothing but poly and 1.6 fF, were left at
   hundreds of volts. At 0.24 ns that capacitance can carry the milliamperes of segments beyond
   the zero, and the truncation check accepted the point. Solver options (KLU, ``rshunt``, a step
   limit) only moved runs onto luckier paths. Every string node now has a minimum n+ junction to
   ``vss``, which holds it between a diode drop below ``vss`` and the 11.7 V breakdown, so no
   segment can reach the 76 V at which the shortest one turns negative. The benches that run the
   monitor or its core fail when its supply current leaves its range.

Loop bench on an unstable balance
   In the whole run, mismatch sample 13 at tt gave no phase margin: the operating point of
   ``bandgap_loop`` had ``vref`` at 0.114 V with the taps balanced, and the loop's phase at 0.1 Hz
   was 180 degrees, so the solver had found an unstable low-current balance of the loop, not a
   state the circuit holds. A direct Newton solve from the nodeset lands there. An operating point
   by transient (ngspice's ``optran``) found the running reference but linearised the pnps 6% off
   (a pnp at 1 uA read 24.7 kOhm against 26.2 kOhm), so it is not used. Starting the operating
   point with gmin stepping (``.option noopiter``) finds the running reference in all 60 samples.

Supply check tripped by a falling step
   The check's low bound of -1 uA, averaged over 5 us, read the charge that the monitor's
   capacitors return on a falling supply step as a false operating point (``ramp_10us`` at tt,
   -1.12 uA). The bound is now -20 uA, far from the milliamperes of a false operating point.

Time step lost where the supply reaches 0 V
   The ramp benches return the supply to 0 V between their two ramps. With the drawn core, a
   10 us fall drove the mirror gates, the tap and the divider's nodes about 0.2 V below ground
   through the MIM capacitors, and at ss_cold ngspice lost its time step at the corner of the
   supply's PWL at 0 V (``ramp_10us``, timestep 6e-19 s). Trapezoidal integration, a 100 ns step
   limit, a tighter ``vntol``, a larger ``gmin`` and the Sparse solver all failed the same way.
   The supply now falls over 50 us in ``ramp_10us`` and ``ramp_1ms`` and over 40 us in
   ``between``, which leaves the measured ramps unchanged.

Floating nodes inside the comparator's pull-down
   The drawn comparator's 8 MOhm pull-down is eight res_xhigh_po units in series, and the
   extraction's inner nodes held nothing but poly. At ss_cold the operating point of
   ``brownout`` threw one of them to 1e160 V before gmin stepping found the solution, and the
   run was void. The schematic now splits the pull-down into the same eight units with a
   junction on each inner node, as in the divider (``brownout`` at ss_cold: 0.60 us, no error).

Register clocked twice on slow edges
   With ``sclk`` driving the register's 71 clock pins through 1 kOhm with 20 ns edges, the
   shift register raced through, and with 1 ns edges the bit count still went wrong. The
   register has no clock tree before layout, so the benches now drive ``sclk``, ``sdin`` and
   ``load`` through kit buffers (clkbuf_16, buf_2, buf_4), as the chip's pads and clock tree
   would.

Planted fault stale after a redrawing
   Drawing the amplifier's inputs as wires left the planted fault ``amplifier_inputs_swapped``
   editing labels that no longer existed, and the whole sign-off failed on a patch that did not
   apply. The patch now crosses the two input wires, so the pair's gates swap taps and nothing
   else in the netlist changes.

Scratch runs without the kit's compatibility mode
   A scratch run of the ``startup`` deck with plain ngspice gave 14.0 us at tt, where
   ``signoff sim`` gives 10.3 us from the same deck and netlists. ``signoff`` starts ngspice with
   ``set ngbehavior=hsa`` for the kit, and a plain run does not. Scratch runs for the wake at
   125 C were first made that way and then repeated with the same start-up file as ``signoff``,
   and only the repeated figures are quoted.

Layout
------

PMOS wells too close
   Wells of PMOS devices at different potentials were drawn at the minimum spacing of wells at
   one potential. The rows now keep the wider spacing.

Metal3 pieces under the minimum area
   Short metal3 jumpers failed the area rule. Every jumper is now drawn to the minimum area.

MIM bottom plate too close to the channel tracks
   The MIM capacitors sat on their row's edge, 1.0 um from the nearest metal3 track, which
   failed capm.11 (1.34 um). Every MIM is now placed 1 um inside its row.

Shared rings of resistors with different lengths
   Sharing a guard ring between resistors of 383 and 375.35 um put their contacts out of step,
   which gave 2,234 licon.2 errors. Rings of different lengths now stand apart.

Input pair dummies kept by LVS
   The amplifier pair's end dummies had their gate on ``vdd`` and their strips on the drain
   ``nt``, and LVS only drops a dummy whose terminals share one net. The fingers are now in pairs
   about their drains (ABBA), which puts ``tail`` on the outer strips, and the dummies are tied
   to ``tail``. The comparator's pair is drawn as single-finger units in shared rings for the
   same reason.

Junction stubs on pin columns
   A divider junction's metal2 stub that landed on a pin's column shorted two nets. Junctions
   now sit midway between pins at least 1.2 um apart, on a line that the tracks may not enter.

Stale layout in a simulation
   A ``signoff sim`` after a merge read an old GDS and gave a falling threshold of 1.4772 V
   against 1.4603 V. The Makefile removes the GDS before Magic writes it, and ``make layout``
   comes before every run.

Model and its benches
---------------------

Timers that a short dip did not restart
   The model's timers were continuous assignments with a delay, which drop a pulse shorter than
   the delay. A supply dip shorter than the release delay therefore never restarted the release
   timer, and ``rst_n`` was released 0.4 us after the supply came back. A trial run with a
   10 us dip to 1.35 V, written beside the logic bench, showed it. Each timer is now a delay
   that clears at once and restarts on every edge of its clear (``leoset_delay``), and the same
   dip now gives a release one release delay after the supply returns.

Reference headroom not found at tt
   The reference deck looked for the supply at which ``vref`` regulates on a ramp up from
   1.10 V, but at tt the reference still regulated at 1.10 V, so the measure failed and the
   bench stopped. The ramp now goes down to 0.62 V.

Comparator delay of the input filter
   Read through 700 kOhm, as in ``comparator_op``, the comparator's delay came out at 2.8 us,
   which is the source resistance against the input pair's gate capacitance. In the monitor the
   divider's capacitor CT drives the tap, so the model bench now feeds both inputs through
   10 kOhm (0.62 us at tt).

Timer deck stopped at ss_cold
   An ideal 100 nA source into the timer capacitor on a supply ramp from 0 V stopped the
   transient with "timestep too small" at ss_cold. The deck now starts at the corner's supply.

Detector trip read at 0.34 V at ss_cold
   Below 0.4 V the detector's output and half the supply differ by microvolts, and the first
   crossing gave a rising trip of 0.34 V. The deck now takes the last crossing before the supply
   reaches 1.8 V (1.354 V).

Reset held falsely at wake in the model
   The first model let the comparator decide only once ``vref`` was within 1% of its final
   value, 17 us after ``en``, which is after the 11 us settle time, so the model would have
   asserted reset at every wake. The transistors decide as soon as the comparator's bias is up
   and ``vref`` rises from below, so ``T_REF_START`` is now the time to 90% of that bias
   (4.1 us at tt). This was seen in the equations before a wake run.

Wake records counted unknown outputs as releases
   A first 500-cycle trial counted 44 false releases. Each was ``rst_n`` leaving 0 for unknown
   as the supply fell below ``VDD_OUT_MIN``, which a ``posedge`` sees. The check now counts only
   a change to 1. At ff_hot 169 dips while asleep between 0.67 and 0.9 V left ``rst_n`` high,
   because the detector trips at 0.67 V there. While ``en`` is low only the detector guards,
   so these are counted apart and given in the wake records.

Comparator deck ran at its own defaults
   The comparator deck kept a ``.param`` line with default values below the one that the model
   bench writes, and the later line wins in ngspice. The comparator was therefore read at
   0.357 V and 0.8 uA at every corner, not at that corner's ``vref`` and bias, which put the
   model 0.56 mV from the core at ff_hot where it is 1.76 mV with the right inputs. The deck now
   has no defaults, and the model bench stops if a deck sets a parameter that it gives.

Block decks without a check of their operating point
   The model bench's decks of the reference, divider, comparator and detector, each with
   res_xhigh_po, printed their figures from any operating point. Each now fails its run when its
   supply current exceeds 100 uA, against 16 uA at most in a good run.

Reference check and start-up
----------------------------

These runs were made on the schematic with hand netlists of the check and the start-up while
their sizes were chosen, before the leaves were drawn. They were scratch runs and are not
benches.

Check read "valid" with the core off at ff, 125 C
   With the tail missing, the pair carries no current and ``sense`` is set by leakage. The LVT
   PMOS load leaks about 2.6 nA at ff, 125 C against 0.1 nA for the pair, so ``refok`` was high
   from 0.5 V, the kick never fired and the core stayed off up to 1.62 V on the 0.9 ms ramp.
   A leaker on ``sense`` (MLK, an 8/0.15 LVT NMOS with its gate on ``vss``) now outpulls the
   load's off current, and ``refok`` reads low until the core runs.

Long load lost headroom at ss, -40 C
   A 0.84/16 load cut the leakage but needed about 0.75 V of gate drive at ss, -40 C, so
   ``refok`` rose at 1.11 V while the core already ran at 1.05 V. The kick stayed on, pulled the
   mirrors' gate to 17 mV and lifted ``vref`` to 0.41 V. The load is 2/4 again and the leaker
   takes care of the leakage.

Reference check fell on the supply step
   On the step from 1.98 V to 1.62 V in 1 us the drop across R1 collapsed from 84 to 19 mV for
   about 1 us. The supply pulls the amplifier's input pair's gates through their capacitance to
   the pair's well, which is on ``vdd``, the taps fall by 0.14 V, and the tap capacitor CB
   drags ``vb`` with them. ``refok`` fell, the kick fired on a running core, ``vref`` rose to
   0.46 V, and the comparator latched "below" for the rest of the run, so
   ``supply_step_no_reset`` failed at tt. An 8 x 8 um MIM capacitor on ``sense`` (XCS) now rides
   through the dip. With it ``sense`` stays above 79% of the supply at every corner.

Slow pull-up on the check's output held refok high
   A first deglitch used a weak pull-up on ``senseb`` with a capacitor to ``vdd``. On the 10 us
   ramp the pull-up's gate capacitance lifted ``sense`` with the supply, ``senseb`` was held
   low, and ``refok`` stayed high with the core off. That cut was dropped for the capacitor on
   ``sense``.

Operating point failed at ss, -40 C with 20 um NMOS stacks
   Stacks of nfet_01v8 0.42/20 (an asymmetric deglitch on ``refok``) made the transient's
   operating point fail at ss, -40 C with "timestep too small", in the nominal run and in
   every sample. The same device alone solves. Stacks of 8 um devices solve, and the design
   uses neither.

Kick over-drove the core when it ended on refok alone
   The drop across R1 builds only once both pnp branches conduct, about 0.8 us after ``va``
   reaches 0.5 V, and ``refok`` follows after ``sense`` charges. By then the kick had pulled
   the mirrors' gate to 0.36 V against 0.79 V, ``vref`` overshot to 0.62 V, and the amplifier
   took 16 us to pull the gate back through about 20 pF, so start-up took 21 to 24 us at tt.
   Three cuts were tried before the one built:

   * Ending the kick on the amplifier's bias leg (an LVT NMOS on ``ibn``) gave 17.6 to 18.1 us
     at tt, but at ff, 125 C the leg's current in the low-current state held ``det`` half-way
     and the core started only at 1.22 V on the slow ramp.
   * A replica PMOS that clamps the mirrors' gate during the kick gave 16.6 to 17.0 us at tt,
     but at low supply it limited the core's current so far that the drop stayed below the
     check's trip. ``refok`` rose only above 1.2 V at ss, -40 C.
   * A small NMOS on ``va`` with the old pull-up gave 15.9 us at tt and 16.2 us at ff, 125 C,
     but 20.3 to 21.1 us at ss, -40 C, because it ended the kick only when ``va`` was near VBE.

   The start-up now has an LVT pull-up, which starts only while ``refok`` is low (MPR), and ends
   the kick on either ``refok`` (MR) or ``va`` (MV, a 3/1 LVT NMOS). MV is small enough that
   the low-current state's ``va`` cannot hold ``det`` low, because at ff, 125 C the kick fires at
   0.6 to 0.7 V before that state forms. Start-up takes 16.8 us at tt, 15.5 us at ss, -40 C and
   16.1 us at ff, 125 C on the schematic.

Timers dragged the reference after every timer event
   With the wake figure counting to ``vref`` within 1%, the whole monitor at tt gave 24 us:
   ``vref`` fell to 0.350 V, 2% low, 20 to 25 us after ``en`` and recovered only over the next
   20 us. The core alone did not do this, and with the two timers added it did. Once a timer
   has tripped, its capacitor keeps charging until the reference's bias leg (M5 or M6, 5.4/20
   and 2.1/20) leaves saturation. The leg's channel charge then moves, its gate is ``vg``, and
   about 0.15 pC lands on that node's 20 pF, a step of 8 mV that the slow loop takes 20 us to
   undo. The run of the design before the reference check, with ``vref`` saved, showed the
   same dip (0.351 V at 24 us after ``en``). The legs are now 1.08/4 and 0.42/4, at the same
   current density and with 25 times less gate, and ``vref`` settles without the dip.
   The old legs' gate, about 0.85 pF from ``vg`` to the supply, had also been part of the
   loop's compensation. Without it the reference undershot by 1.3% after its start-up
   overshoot at ss_cold, and the start-up took 19.4 us on the schematic instead of 15.5 us.
   CG is now 32 x 32 um instead of 30 x 30 um, which gives 16.7 / 15.5 / 16.2 us at tt /
   ss_cold / ff_hot on the schematic with a phase margin of 62 to 71 degrees over 20 samples
   at each corner (scratch runs of the schematic leaves).

Output latch changed state in one time step
   In a whole sign-off run during this work, ``ramp_10us`` at tt released reset 2.6 us after
   the rising crossing, at the top of the ramp and before the comparator read "above". Rerun
   with the latch's nodes saved, ``hold`` fell from 1.80 to 0.14 V and ``released`` rose to
   1.62 V within one step of 9.5 ns while ``setb`` stayed at 1.80 V, so neither input of the
   latch had changed. Both latch nodes carried only a few femtofarads, and at steps of 10 ns
   their capacitance hardly ties the solver to the last state, so it found the latch's other
   state. A 1 pF MIM capacitor from ``released`` to ground (XCR) and one from ``vdd`` to
   ``hold`` (XCH) now hold the state, and the same rerun releases reset 37 us after the
   crossing. They add about 0.1 us to a change of the latch's state.

Settle time shortened by the small timer leg
   The 1.08/4 settle leg carried more current than the 5.4/20 leg at ff_hot, because the short
   device has less threshold and more output conductance. The settle time at ff_hot fell from
   10.9 to 9.7 us, and ``refok``, which rises 6.8 us after ``en`` there on the extracted core,
   came only 2.87 us before the end of the settle time against the 3 us that the own row
   ``wake_refok_margin`` asks (whole sign-off of commit 5ff6d46). A 0.98/4 leg gave back only
   0.2 us, because the degeneration sets most of the leg's current, and a 0.42/4 leg gave a
   margin of 5.7 us but a settle time of 18.6 us at ss_cold. The leg is now 0.6/4.

Release delay shortened by the small release leg
   The 0.42/4 release leg carried more current than the 2.1/20 leg, and on the 1 ms ramp at
   ff_hot reset was released 16.5 us after the rising crossing, against the 15 us of the
   specification and well under the 22 us that the release delay is sized for (whole sign-off of
   commit 05c3824). A 0.42/10 leg overshot the other way (34.2 us at tt on the 1 ms ramp, and
   39.7 us at ff_hot on the 10 us ramp). The release leg is now 0.42/6, with a sixth of the old
   leg's gate.

Start-up overshoot at a wake
----------------------------

The wake figures below come from ``signoff sim signoff/leoset.toml wake`` with the extracted
threshold core. The overshoots come from scratch runs of the ``startup`` deck on the reference's
leaves with a figure of the peak added, and the margins from scratch runs of the whole monitor
without the register, with 30 us of sleep, on the schematic unless said. Neither scratch deck is
kept.

False reset at a wake at -40 C
   On commit bb1a1b9 the wake asserted reset with the supply steady at 1.62 V: 12.1 us after
   ``en`` at tt, -40 C and 8.9 us after it at ff, -40 C, and in sample 4 of 4 at tt, 27 C. Reset
   came back only after the release delay, so the output was valid after 41.2, 33.2 and 45.9 us
   against 25 us, and ``rst_n`` fell to 0% of the supply. The reference overshot after its
   start-up by 24% at tt, 43% at tt, -40 C, 42% at ff, -40 C and 44% at ss_cold. The kick ended
   on ``va`` through MV, and ``va`` lags the mirrors' gate by about 1 us, so ``vg`` was already
   0.2 V past its running value. The amplifier then drove ``vg`` a further 0.07 V, because ``vb``
   rose more slowly than ``va`` behind the junctions of the 23 extra pnps on ``vq`` and it read
   that as too little current. The settle timer ends earliest with typical and fast transistors
   at -40 C, and the comparator still read "below" then. The margin of the tap over ``vref`` at
   the end of the settle time was only 0.3% at tt, 27 C, and 1.2% at ss_cold. An early end of
   the settle time is safe at power-up, where reset is already asserted, and not at a wake.

   Four cuts were tried before the one built, on the schematic leaves:

   * A kick that ends on a copy of the core's current (an LVT NMOS on ``ibn``, 4/5 to 8/5), with
     a capacitor on ``va`` and 1.25 times the amplifier's tail: 0.2 to 7.6% overshoot, but on the
     0.9 ms ramp of ``refok_ramp`` ``refok`` rose at 1.38 V at tt and 1.45 V at ss_cold against
     1.30 V, and still at 1.31 V at ss_cold with 2/5. The sense held ``det`` half-way in the core's
     low-current state, where the amplifier's input pair has no drain room.
   * A faster amplifier (1.5 and 2 times the tail): ``bandgap_loop``'s operating point at ff_hot
     landed on a second state with ``vref`` at 1.26 V, with the input pair out of drain room and
     the folding mirror unable to source the current. It exists from 1.25 times the tail, and
     three times the tail latched into it during a start-up. The tail stays 10/4.
   * A copy of ``ibn`` that pulls ``tb`` down while ``refok`` is low, so that the amplifier
     leaves the low-current state by itself: with 1/5 the slow ramp passed but the overshoot was
     22 to 28%, and with 0.42/10 ``refok`` rose at 1.41 V at tt.
   * A weaker kick alone (four 0.42/16 in series) with the capacitor on ``va``: 2 to 10%
     overshoot, but 20.6 us at tt and 22.6 us at ss_cold to 1%.

   The start-up now has a fast kick that stops as the mirrors begin to conduct (MON against MOL),
   a weak kick that ends on ``va`` or ``refok`` as before, MV of 1/1, and CVA on ``va`` (design
   notes, "Reference"). Without CVA the margin at the end of the settle time was 0.7 to 2.9% at
   tt, -40 C and at ss_cold. With all of it the overshoot is 1.0 / 1.5 / 0.1% at tt / ss_cold /
   ff_hot and 5.1% and 6.1% at tt and ff with -40 C, and the start-up takes 10.3 to 17.2 us.
   CVA was sized on both netlists: 30 x 30 um gave the extracted core more margin (scratch runs
   of the extracted core) but took the
   leaves' start-up to 22.8 us at ss_cold, and 22 x 22 um keeps both. In the whole sign-off of
   commit 4c15c28 the wake holds ``rst_n`` released at every corner, at -40 C with tt and ff
   transistors and in four samples at tt. ``refok`` now leads the end of the settle time by
   3.4 us at ff_hot, against 4.3 us before, because the weak kick brings the core up later at
   125 C.

Late valid output at a wake at 125 C
   On commit 77d7dd7 the output was valid 26.8 us after ``en`` at ss_cold, 125 C (25.5 to
   28.1 us in four samples) and 22.9 us at tt, 125 C, against 25 us, with ``rst_n`` released
   throughout. The ``startup`` deck of the leaves gave 22.4 us at ss_cold, 125 C against 20 us,
   a corner that no row ran. At 125 C the running ``va`` is 0.468 V, and at ss MV (1/1) outpulls
   the pull-up only near that level, so ``det`` fell slowly and the weak kick ran at part strength
   until ``refok`` rose, 12.5 us after ``en``. By then ``vg`` was 54 mV past its running value.
   The loop's crossover is 28 kHz at ss, 125 C against 42 kHz at ss, -40 C (``bandgap_loop`` on
   the leaves), because the amplifier's transconductance for a given tail current falls as the
   temperature rises, and the loop took 13 us to bring ``vg`` back.

   These cuts were tried in scratch runs of the whole monitor without the register, with 200 us
   of sleep, on the extracted core of commit 77d7dd7 with the devices' sizes edited in its
   netlist (the deck is not kept):

   * A wider MV (2, 3 and 4 um) ended the kick sooner at ss, 125 C (24.9, 23.1 and 14.6 us), but
     at ff, 125 C it ended with ``vg`` up to 113 mV above its running value, and ``refok`` led
     the end of the settle time by only 2.4 to 2.9 us against the 3 us of
     ``wake_refok_margin``. MV's trip moves with the NMOS corner (``det`` fell at a ``va`` of
     0.472 V at ss and 0.455 V at ff), while the running ``va`` is the same at every corner.
   * An LVT NMOS on the reference check's ``sense`` (1/0.5 to 2/0.5) ended the kick at
     ss, 125 C 10.5 to 10.8 us after ``en`` with ``vg`` within 8 mV of its running value, but
     the amplifier, whose fold mirror had been off during the kick, still carried ``vg`` 45 to
     47 mV past it, and the output was valid only after 26.4 us.
   * Output mirrors 1.25, 1.5, 1.75 and 2 times as strong gave 23.6, 21.4, 26.3 and 26.1 us at
     ss, 125 C, because the faster output followed the lag of ``vb`` further past the running
     value, and 16.7 to 21.4 us at ff, 125 C against 12.8 us.
   * A latch that held ``det`` low once it fell, armed by the end of the fast kick, latched at
     power-up at 125 C, so the core never started. A buffered ``det`` that switched the weak
     kick fully on or off, and a CVA of 0, 15, 30 or 40 um, each left ss, 125 C at 25.8 to
     27.0 us.

   CG is now 16 x 16 um instead of 32 x 32 um, which raises the crossover at ss, 125 C from
   28 to 35 kHz. A 10 x 10 um CG and none at all gave 20.6 and 19.8 us at ss, 125 C, but a phase
   margin of only 54.0 and 52.5 degrees over 20 samples at ss_cold, against 56.1 degrees with
   16 x 16 um and 63.6 degrees before (scratch runs of ``bandgap_loop`` on the leaves, and the
   whole sign-off). With less charge to move on ``vg`` both kicks run faster, so ``vref``
   overshoots more after a wake at -40 C (43% against 33% at ff, -40 C), but less of the
   overshoot is left when the settle time ends (9.1% against 11.7%).
   In the whole sign-off of commit acc40f5 the output is valid after 21.5 us at ss_cold, 125 C
   and 19.7 us at tt, 125 C, and after 15.9 / 18.5 / 17.5 us at tt / ss_cold / ff_hot. The
   ``startup`` deck takes 18.6 us at ss_cold, 125 C (own row ``startup_hot``), and 11.3 to
   13.3 us at the three corners, against 10.3 to 17.2 us before.

   The model's defaults from the new block runs (``T_REF_START`` 4.29 us against 5.23 us) gave
   one false release in the wake records at tt where the old ones gave none. Over 60 seeds the
   count went from 21 to 29 at tt and from 51 to 73 at the three corners together, but at tt it
   follows ``T_REF_START`` without a trend (wake records, "Records"), so the race in the
   qualification is caught or missed by where a release falls among a seed's draws.

Comparator's turn-on lifts vref at a wake (open)
   On the extracted core the whole monitor's ``vref`` comes within 1% of its value before sleep
   19.7 us after ``en`` at tt, while the ``startup`` deck of the leaves gives 10.3 us. A scratch
   run of the threshold core alone from ``en``, on the schematic at tt with a 30 x 30 um CVA,
shows why: with ``vg``
   within 2% of its running value at 10 us, ``vref`` was still 14 to 20% high, because the
   comparator's tail rose from -0.47 V to 0.93 V as its bias came up and the gate charge of the
   40/20 input pair lifted ``vref``, which settles through RO against CV and the pair's gate. The
   same turn-on moves the tap. It is not mended. ``wake_valid`` keeps 9.1 us of margin at tt. At
   ss, 125 C a copy of ``vref`` through an ideal buffer at the comparator's input halved the
   peak of ``vref`` but left the valid time at 26.3 us, so there the loop, not the comparator,
   set it.
