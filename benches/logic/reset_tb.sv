// Command register reset test
`timescale 1ns/1ps

module reset_tb;

  localparam time PERIOD = 100ns;

  logic sclk = 1'b0;
  logic sdin = 1'b0;
  logic load = 1'b0;
  logic rst_n = 1'b1;
  wire [31:0] command;
  wire parity_error;

  command_register dut (
      .sclk(sclk), .sdin(sdin), .load(load), .rst_n(rst_n),
      .command(command), .parity_error(parity_error)
  );

  int unknown_outputs = 0;

  function automatic int unknown_bits;
    int found;
    found = 0;
    foreach (command[index]) if (command[index] !== 1'b0 && command[index] !== 1'b1) found++;
    if (parity_error !== 1'b0 && parity_error !== 1'b1) found++;
    return found;
  endfunction

  task automatic count_unknown(input string moment);
    int found;
    found = unknown_bits();
    unknown_outputs += found;
    if (found > 0)
      $display("UNKNOWN %s: %0d output bits, command %b parity_error %b", moment, found, command, parity_error);
    else
      $display("%s: command %h parity_error %b", moment, command, parity_error);
  endtask

  // Clock one edge with sdin and load set a quarter period before it
  task automatic clock_edge(input logic data, input logic take);
    #(PERIOD / 4) sdin = data;
    load = take;
    #(PERIOD / 4) sclk = 1'b1;
    #(PERIOD / 2) sclk = 1'b0;
  endtask

  initial begin
    // Check that the flip-flops start unknown, or the test shows nothing
    #(PERIOD);
    if (unknown_bits() == 0) begin
      $display("reset test void: every output was known before reset");
      $finish(0);
    end
    $display("before reset: %0d of 33 output bits unknown", unknown_bits());

    // Assert and release reset with the inputs held
    rst_n = 1'b0;
    #(2 * PERIOD);
    count_unknown("in reset");
    rst_n = 1'b1;
    #(2 * PERIOD);
    count_unknown("after reset");

    // Clock a short frame and a load edge
    for (int index = 0; index < 8; index++) clock_edge(index[0], 1'b0);
    #(PERIOD);
    count_unknown("after 8 bits");
    clock_edge(1'b1, 1'b1);
    #(PERIOD / 4) load = 1'b0;
    #(PERIOD);
    count_unknown("after a load edge");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test finished");
    $finish(0);
  end

endmodule
