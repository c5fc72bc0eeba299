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

Phase margin and start-up at ff, 125 C (open)
   The tail current, set by the base-emitter voltage less a gate-source voltage over a resistor,
   falls by about half from ss_cold to ff_hot, and the loop's unity-gain frequency falls five
   times. At ff_hot the phase margin is 43.9 degrees and the start-up takes 32.7 us. A larger
   nulling resistor with a larger capacitor gave 58 degrees at ff_hot but rang at ss_cold (35
   degrees), and a smaller second stage gave 48.9 degrees at ff_hot but 37.7 at ss_cold. A tail
   current that rises with temperature is the next step.

Reference oscillates in some mismatch samples (open)
   In the ``threshold`` run with 20 samples at each corner, one sample at tt and three at
   ss_cold made 6 to 70 comparator decisions where two are expected, with ``vref`` swinging by
   up to 0.15 V, and gave a negative hysteresis. The turned-over amplifier's phase margin is
   50.9 degrees at ss_cold before mismatch, and the same samples also move the start-up's sense
   threshold. The loop compensation and the start-up's release are to be set again with
   mismatch samples at every corner.

Sensing path
------------

No model for a 30 um channel
   The kit's models that signoff loads stop at L = 20 um for the LVT devices. The comparator's
   mirror is now 4/16.

Leakage at ff, 125 C
   A minimum pfet_01v8_lvt switch on the comparator's bias leaked 0.74 uA and starved the
   mirror, and the LVT logic drew about 1.6 uA. Switches and logic are now standard-threshold.

Comparator second stage at ff, 125 C
   The first-stage output cannot rise above the tail, so a weak second-stage NMOS left its
   output at mid-rail. A mirror of W/L 0.25 with the second stage matched to its current
   density fixed it without a large systematic offset.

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
   inside, one segment in the negative-resistance region of the res_xhigh_po model, and 2.2 mA
   flowing back into the supply pin. ``vdd`` then sat above its source, the comparator never
   decided, and ``ramp_1ms`` found no threshold. The state began at a 0.5 V supply and grew
   continuously. It appeared with the default second-order Gear integration and not with KLU
   or with first-order integration in the same deck, so it is a numerical branch of the model,
   not a circuit fault. The options in ``signoff/leoset.toml`` are chosen from those runs, and
   the whole-circuit benches fail when the monitor's supply current leaves its range.

Register clocked twice on slow edges
   With ``sclk`` driving the register's 71 clock pins through 1 kOhm with 20 ns edges, the
   shift register raced through, and with 1 ns edges the bit count still went wrong. The
   register has no clock tree before layout, so the benches now drive ``sclk``, ``sdin`` and
   ``load`` through kit buffers (clkbuf_16, buf_2, buf_4), as the chip's pads and clock tree
   would.
