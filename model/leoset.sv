// Leoset real-number model

`timescale 1ns / 1ps

module leoset #(
    // Reference
    parameter real VREF        = 0.3571,  // V, at VDD_CHAR
    parameter real VREF_LINE   = 0.0,     // V/V
    parameter real VDD_CHAR    = 1.46,    // V, supply of the block runs
    parameter real VDD_REF_MIN = 1.20,    // V, lowest supply at which vref regulates
    parameter real T_REF_START = 17000.0, // ns, from en to vref within 1%

    // Divider taps
    parameter real K_FALL = 0.24431,
    parameter real K_RISE = 0.23731,

    // Comparator, referred to its input
    parameter real OFFSET = 0.0,   // V, tap less vref at the decision
    parameter real HYST   = 0.0,   // V
    parameter real T_COMP = 700.0, // ns

    // Supply detector
    parameter real TRIP_RISE = 0.90, // V
    parameter real TRIP_FALL = 0.85, // V

    // Timers: bias current into a MIM capacitor up to the Schmitt trigger
    parameter real C_TIMER   = 2.2e-12, // F
    parameter real V_SCHMITT = 0.95,    // V
    parameter real I_SETTLE  = 150e-9,  // A
    parameter real I_RELEASE = 60e-9,   // A

    // Output stage
    parameter real VDD_OUT_MIN = 0.45 // V, lowest supply at which rst_n is held low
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

  // Reference: valid T_REF_START after en with headroom, lost at once
  wire headroom = (vdd > VDD_REF_MIN);
  wire reference_on = en && headroom;
  wire reference_on_late;
  assign #(T_REF_START) reference_on_late = reference_on;
  wire reference_ready = reference_on && reference_on_late;

  // Divider and comparator
  wire fall = released;
  always @(vdd, fall, reference_ready) begin
    vref = VREF + VREF_LINE * (vdd - VDD_CHAR);
    tap  = (fall ? K_FALL : K_RISE) * vdd;
    if (!reference_ready) decision = 1'b0;
    else if (tap - vref > OFFSET + HYST / 2) decision = 1'b1;
    else if (tap - vref < OFFSET - HYST / 2) decision = 1'b0;
  end
  wire above;
  assign #(T_COMP) above = decision;

  // Settle and release timers, cleared at once, done after their delay
  wire settle_clear  = !(en && ok);
  wire release_clear = !(en && ok && above);
  wire settle_run, release_run;
  assign #(T_SETTLE) settle_run = !settle_clear;
  assign #(T_RELEASE) release_run = !release_clear;
  wire settle_done  = !settle_clear && settle_run;
  wire release_done = !release_clear && release_run;

  // Qualification latch
  wire set  = en && ok && above && settle_done && release_done;
  wire trip = en && settle_done && !above;
  always @(ok, trip, set)
    if (!ok || trip) released = 1'b0;
    else if (set) released = 1'b1;

  // Output stage
  always @(vdd, released) rst_n = (vdd < VDD_OUT_MIN) ? 1'bx : released;

endmodule
