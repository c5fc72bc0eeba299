// Leoset real-number model

`timescale 1ns / 1ps

module leoset #(
    // Reference (defaults from the model bench's block runs at tt)
    parameter real VREF        = 0.35727,     // V, at VDD_CHAR
    parameter real VREF_LINE   = 0.000707,    // V/V
    parameter real VDD_CHAR    = 1.46,        // V, supply of the block runs
    parameter real VDD_REF_MIN = 0.919,       // V, vref within 10% on a slow ramp, near zero below
    parameter real VDD_REFOK   = 0.918,       // V, refok on a slow ramp
    parameter real VDD_BIAS_MIN = 0.776,      // V, comparator bias at 10% on a slow ramp
    parameter real T_REF_START = 4288.0,      // ns, from en to the comparator's bias and refok

    // Divider taps
    parameter real K_FALL      = 0.244363,
    parameter real K_RISE      = 0.237303,

    // Comparator, referred to its input
    parameter real OFFSET      = -0.00049,    // V, tap less vref at the decision
    parameter real HYST        = 0.00025,     // V
    parameter real T_COMP      = 619.0,       // ns

    // Supply detector
    parameter real TRIP_RISE   = 1.069,       // V
    parameter real TRIP_FALL   = 1.028,       // V

    // Timers: bias current into a MIM capacitor up to the Schmitt trigger
    parameter real C_TIMER     = 2.096e-12,   // F
    parameter real V_SCHMITT   = 0.943,       // V
    parameter real I_SETTLE    = 159e-9,      // A
    parameter real I_RELEASE   = 66.0e-9,     // A

    // Output stage
    parameter real VDD_OUT_MIN = 0.423        // V, lowest supply at which rst_n is held low against 10 nA
) (
    input  real  vdd,
    input  logic en,
    output logic rst_n
);

  localparam real T_SETTLE  = C_TIMER * V_SCHMITT / I_SETTLE * 1e9;  // ns
  localparam real T_RELEASE = C_TIMER * V_SCHMITT / I_RELEASE * 1e9; // ns

  real  vref, tap;
  logic ok = 1'b0;
  logic decision = 1'b0;
  logic released = 1'b0;

  // Supply detector with hysteresis
  always @(vdd) ok = ok ? (vdd > TRIP_FALL) : (vdd > TRIP_RISE);

  // Comparator bias and refok, each T_REF_START after en with its own headroom
  wire bias_on = en && (vdd > VDD_BIAS_MIN);
  wire refok_on = en && (vdd > VDD_REFOK);
  wire bias_ready, refok;
  leoset_delay #(.DELAY(T_REF_START)) bias_start (.run(bias_on), .done(bias_ready));
  leoset_delay #(.DELAY(T_REF_START)) refok_start (.run(refok_on), .done(refok));

  // Reference, near zero without headroom as in the core's low-current state
  always @(vdd) vref = (vdd > VDD_REF_MIN) ? VREF + VREF_LINE * (vdd - VDD_CHAR) : 0.0;

  // Divider and comparator, which reads below while its bias is starved
  wire fall = released;
  always @(vdd, vref, fall, bias_ready) begin
    tap = (fall ? K_FALL : K_RISE) * vdd;
    if (!bias_ready) decision = 1'b0;
    else if (tap - vref > OFFSET + HYST / 2) decision = 1'b1;
    else if (tap - vref < OFFSET - HYST / 2) decision = 1'b0;
  end
  wire above;
  assign #(T_COMP) above = decision;

  // Settle and release timers
  wire settle_clear  = !(en && ok);
  wire release_clear = !(en && ok && refok && above);
  wire settle_done, release_done;
  leoset_delay #(.DELAY(T_SETTLE)) settle_timer (.run(!settle_clear), .done(settle_done));
  leoset_delay #(.DELAY(T_RELEASE)) release_timer (.run(!release_clear), .done(release_done));

  // Qualification latch. Once the settle time has run, a below or a low refok asserts reset at once.
  // en stays in the trip term because refok and settle_done clear in the same step as en, in either order.
  wire set  = en && ok && refok && above && settle_done && release_done;
  wire trip = en && settle_done && (!above || !refok);
  always @(ok, trip, set)
    if (!ok || trip) released = 1'b0;
    else if (set) released = 1'b1;

  // Output stage
  always @(vdd, released) rst_n = (vdd < VDD_OUT_MIN) ? 1'bx : released;

endmodule

// Delay that restarts on every run edge and clears at once
module leoset_delay #(
    parameter real DELAY       = 1000.0       // ns
) (
    input  logic run,
    output logic done
);

  integer generation = 0;

  initial done = 1'b0;

  always @(run) begin
    generation = generation + 1;
    done = 1'b0;
    if (run === 1'b1) fork
      finish(generation);
    join_none
  end

  task automatic finish(input integer token);
    #(DELAY);
    if (token == generation) done = 1'b1;
  endtask

endmodule
