// Duty-cycled wake records

`timescale 1ns / 1ps

`ifdef LEOSET_PARAMS_FILE
`include "leoset_params.svh"
`else
`define LEOSET_PARAMETERS
`endif

module wake_tb;

  // Limits of the specification
  localparam real FALL_MIN   = 1.385;  // V, lowest falling threshold
  localparam real RISE_MIN   = 1.405;  // V, lowest falling threshold plus the least hysteresis
  localparam real SUPPLY_MIN = 1.62;   // V
  localparam real SUPPLY_MAX = 1.98;   // V
  localparam real HELD_FROM  = 0.9;    // V, reset asserted from here up
  localparam real RESPONSE   = 3000.0; // ns, brown-out response
  localparam real DELAY_MIN  = 15e3;   // ns, shortest release delay

  integer cycles = 10000;
  integer seed = 20261221;

  real  vdd = 0.0;
  logic en = 1'b0;
  wire  rst_n;

  leoset #(`LEOSET_PARAMETERS) monitor (.vdd(vdd), .en(en), .rst_n(rst_n));

  // Counts
  integer false_releases = 0, missed_assertions = 0, false_assertions = 0;
  integer wakes = 0, timed_wakes = 0, sags = 0, deep_sags = 0, slow_ramps = 0, fast_ramps = 0, sleep_dips = 0;
  real    worst_valid = 0.0;
  real    last_below_rise = 0.0;  // last moment below RISE_MIN
  real    high_since = 0.0;       // start of the present stay at or above SUPPLY_MIN
  logic   lost = 1'b1;            // supply below HELD_FROM with en high
  logic   lost_asleep = 1'b0;     // supply below HELD_FROM with en low
  integer kept_through_dips = 0;
  integer below_token = 0;

  // Draws
  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
  endfunction

  function automatic logic chance(input real probability);
    chance = uniform(0.0, 1.0) < probability;
  endfunction

  // Supply moves in steps of at most 20 ns, or 1/500 of a long edge
  task automatic move(input real target, input real duration);
    real start, step_time;
    integer steps, index;
    start = vdd;
    steps = (duration / 20.0 < 500) ? $rtoi(duration / 20.0) + 1 : 500;
    step_time = duration / steps;
    for (index = 1; index <= steps; index = index + 1) begin
      #(step_time);
      vdd = start + (target - start) * index / steps;
    end
  endtask

  task automatic hold(input real duration);
    #(duration);
  endtask

  // Track the supply against the limits
  always @(vdd) begin
    if (vdd < RISE_MIN) last_below_rise = $realtime;
    if (vdd < SUPPLY_MIN) high_since = -1.0;
    else if (high_since < 0) high_since = $realtime;
    if (vdd < HELD_FROM && en) lost = 1'b1;
    if (vdd < HELD_FROM && !en) lost_asleep = 1'b1;
  end

  // A release must come with en high, above the rising limit and after the shortest delay
  always @(rst_n) if (rst_n === 1'b1) begin
    if (!en || vdd < RISE_MIN || $realtime - last_below_rise < DELAY_MIN) begin
      false_releases = false_releases + 1;
      $display("false release at %.3f us: vdd %.3f V, en %b, %.1f us after %.3f V", $realtime / 1e3, vdd, en,
               ($realtime - last_below_rise) / 1e3, RISE_MIN);
    end
  end

  // Reset asserted while the supply stays well inside its range is false
  always @(rst_n)
    if (rst_n === 1'b0 && high_since >= 0 && $realtime - high_since > 100e3) begin
      false_assertions = false_assertions + 1;
      $display("false assertion at %.3f us: vdd %.3f V, en %b", $realtime / 1e3, vdd, en);
    end

  // A supply below the lowest falling threshold with en high must assert reset within the response time
  always @(vdd)
    if (vdd < FALL_MIN && en && rst_n === 1'b1) begin
      below_token = below_token + 1;
      fork
        check_assertion(below_token);
      join_none
    end

  task automatic check_assertion(input integer token);
    #(RESPONSE);
    if (token == below_token && vdd < FALL_MIN && en && rst_n === 1'b1) begin
      missed_assertions = missed_assertions + 1;
      below_token = below_token + 1;
      $display("missed assertion at %.3f us: vdd %.3f V", $realtime / 1e3, vdd);
    end
  endtask

  // Back up through 0.9 V after a power-up from below it with en high, reset must be held.
  // While en is low only the supply detector guards, so a dip that it does not see is counted apart.
  always @(vdd)
    if ((lost || lost_asleep) && vdd >= HELD_FROM) begin
      if (lost && rst_n === 1'b1) begin
        missed_assertions = missed_assertions + 1;
        $display("missed assertion at %.3f us: released at %.3f V after a loss of supply", $realtime / 1e3, vdd);
      end
      if (!lost && rst_n === 1'b1) kept_through_dips = kept_through_dips + 1;
      lost = 1'b0;
      lost_asleep = 1'b0;
    end

  // Wake: valid when the settle time has run and the output has been correct since
  task automatic wake(input real level);
    real start;
    logic was_released;
    was_released = (rst_n === 1'b1);
    start = $realtime;
    en = 1'b1;
    wakes = wakes + 1;
    fork : timing
      begin
        @(posedge monitor.settle_done);
        if (was_released && rst_n === 1'b1) begin
          timed_wakes = timed_wakes + 1;
          if ($realtime - start > worst_valid) worst_valid = $realtime - start;
        end
      end
      hold(60e3);
    join_any
    disable timing;
  endtask

  // Power-up to a supply inside the range, slow or fast
  task automatic power_up(input real level, input logic slow);
    if (slow) slow_ramps = slow_ramps + 1;
    else fast_ramps = fast_ramps + 1;
    move(level, slow ? 1e6 : 10e3);
    hold(150e3);
  endtask

  task automatic power_down(input logic slow);
    move(0.0, slow ? 1e6 : 10e3);
    hold(uniform(5e3, 50e3));
  endtask

  integer cycle;
  real level, depth, width;

  // Power down and back up to a new level
  task automatic power_cycle;
    power_down(chance(0.5));
    level = uniform(SUPPLY_MIN, SUPPLY_MAX);
    power_up(level, chance(0.5));
  endtask

  initial begin
    if ($value$plusargs("cycles=%d", cycles)) ;
    if ($value$plusargs("seed=%d", seed)) ;
    $display("wake records: %0d cycles, seed %0d", cycles, seed);

    // First power-up with en high
    level = uniform(SUPPLY_MIN, SUPPLY_MAX);
    en = 1'b1;
    power_up(level, 1'b0);

    for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
      // Sleep, with now and then a dip of the supply
      en = 1'b0;
      hold(uniform(20e3, 300e3));
      if (chance(0.1)) begin
        sleep_dips = sleep_dips + 1;
        depth = uniform(0.2, 1.6);
        move(depth, uniform(1e3, 10e3));
        hold(uniform(1e3, 100e3));
        move(level, uniform(1e3, 10e3));
        hold(uniform(10e3, 100e3));
      end
      if (chance(0.03)) power_cycle();

      // Wake and stay up
      wake(level);
      hold(uniform(10e3, 200e3));

      // Sags while awake, from shallow to past the falling threshold
      if (chance(0.3)) begin
        sags = sags + 1;
        depth = uniform(1.0, SUPPLY_MIN);
        if (depth < FALL_MIN) deep_sags = deep_sags + 1;
        width = uniform(0.2e3, 50e3);
        move(depth, 1e3);
        hold(width);
        move(level, 1e3);
        hold(120e3);
      end

      // Power cycles with en high, on slow and fast ramps
      if (chance(0.03)) power_cycle();
      if (rst_n !== 1'b1) hold(150e3);
    end

    $display("wakes = %0d", wakes);
    $display("timed_wakes = %0d", timed_wakes);
    $display("sags = %0d", sags);
    $display("deep_sags = %0d", deep_sags);
    $display("sleep_dips = %0d", sleep_dips);
    $display("slow_ramps = %0d", slow_ramps);
    $display("fast_ramps = %0d", fast_ramps);
    $display("false_releases = %0d", false_releases);
    $display("missed_assertions = %0d", missed_assertions);
    $display("false_assertions = %0d", false_assertions);
    $display("kept_through_dips = %0d", kept_through_dips);
    $display("worst_valid_us = %.3f", worst_valid / 1e3);
    $display("simulated_ms = %.1f", $realtime / 1e6);
    $display("wake records finished");
    $finish;
  end

endmodule
