// Model power-up on a 1 ms ramp

`timescale 1ns / 1ps

`ifdef LEOSET_PARAMS_FILE
`include "leoset_params.svh"
`else
`define LEOSET_PARAMETERS
`endif

module ramp_tb;

  real  supply_max = 1.8;
  real  vdd = 0.0;
  logic en = 1'b1;
  wire  rst_n;
  real  rising_v = -1.0;
  real  crossing = -1.0, release_time = -1.0;
  real  t;
  real  both_since = -1.0, both_longest = 0.0;

  localparam real FALL_MIN = 1.385;  // V, lowest falling threshold

  leoset #(`LEOSET_PARAMETERS) monitor (.vdd(vdd), .en(en), .rst_n(rst_n));

  // Supply of the ramp_1ms bench
  function automatic real supply(input real at);
    if (at < 20e3) return 1.40 * at / 20e3;
    if (at < 80e3) return 1.40;
    if (at < 300e3) return 1.40 + 0.22 * (at - 80e3) / 220e3;
    if (at < 350e3) return 1.62 * (350e3 - at) / 50e3;
    if (at < 400e3) return 0.0;
    if (at < 1400e3) return supply_max * (at - 400e3) / 1000e3;
    return supply_max;
  endfunction

  // Rising threshold from the comparator's first decision on the slow ramp
  always @(posedge monitor.above)
    if ($realtime > 80e3 && $realtime < 300e3 && rising_v < 0) rising_v = vdd;

  // Crossing of that threshold and the first release on the fast ramp
  always @(vdd)
    if ($realtime > 400e3 && rising_v > 0 && vdd >= rising_v && crossing < 0) crossing = $realtime;
  always @(rst_n)
    if ($realtime > 400e3 && rst_n === 1'b1 && release_time < 0) release_time = $realtime;

  // Longest stretch with refok and above both high below the lowest falling threshold on the fast ramp
  always @(vdd, monitor.refok, monitor.above) begin
    if ($realtime > 400e3 && vdd < FALL_MIN && monitor.refok && monitor.above) begin
      if (both_since < 0) both_since = $realtime;
      if ($realtime - both_since > both_longest) both_longest = $realtime - both_since;
    end else both_since = -1.0;
  end

  initial begin
    if ($value$plusargs("vdd=%f", supply_max)) ;
    $display("1 ms ramp of the model to %.3f V", supply_max);
    for (t = 0.0; t <= 1450e3; t = t + 100.0) begin
      vdd = supply(t);
      #100;
    end
    if (rising_v < 0 || crossing < 0 || release_time < 0) begin
      $display("error: no release on the ramp (rising %f V, crossing %f ns, release %f ns)", rising_v, crossing,
               release_time);
      $fatal(1);
    end
    $display("model_rising_v = %.6f", rising_v);
    $display("model_release_1ms_us = %.4f", (release_time - crossing) / 1e3);
    $display("model_above_refok_us = %.4f", both_longest / 1e3);
    $finish;
  end

endmodule
