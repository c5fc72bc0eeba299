// Model threshold sweep

`timescale 1ns / 1ps

`ifdef LEOSET_PARAMS_FILE
`include "leoset_params.svh"
`else
`define LEOSET_PARAMETERS
`endif

module threshold_tb;

  real  vdd = 0.0;
  logic en = 1'b1;
  wire  rst_n;
  real  fall_v = -1.0, rise_v = -1.0;
  real  t;

  leoset #(`LEOSET_PARAMETERS) monitor (.vdd(vdd), .en(en), .rst_n(rst_n));

  // Sweep as the threshold bench: settle, 1.60 V to 1.30 V and back at 0.3 V/ms
  function automatic real supply(input real at);
    if (at < 10e3) return 1.8 * at / 10e3;
    if (at < 60e3) return 1.8;
    if (at < 70e3) return 1.8 - 0.2 * (at - 60e3) / 10e3;
    if (at < 100e3) return 1.6;
    if (at < 1100e3) return 1.6 - 0.3 * (at - 100e3) / 1000e3;
    return 1.3 + 0.3 * (at - 1100e3) / 1000e3;
  endfunction

  // Record the comparator's first decision each way
  always @(negedge monitor.above)
    if ($realtime > 100e3 && $realtime < 1100e3 && fall_v < 0) fall_v = vdd;
  always @(posedge monitor.above)
    if ($realtime > 1100e3 && rise_v < 0) rise_v = vdd;

  initial begin
    $display("supply sweep of the model");
    for (t = 0.0; t <= 2100e3; t = t + 100.0) begin
      vdd = supply(t);
      #100;
    end
    if (fall_v < 0 || rise_v < 0) begin
      $display("error: no decision on the sweep (fall %f V, rise %f V)", fall_v, rise_v);
      $fatal(1);
    end
    $display("model_fall_v = %.6f", fall_v);
    $display("model_rise_v = %.6f", rise_v);
    $display("model_hysteresis_mv = %.4f", 1e3 * (rise_v - fall_v));
    $finish;
  end

endmodule
