// Command register bench
`timescale 1ns/1ps

module command_register_tb;

  localparam logic [2:0] CHIP_ID = 3'b101;
  localparam logic [31:0] IDLE = 32'hA000_0000;
  localparam logic [31:0] OTHER_IDLE = 32'h7000_0001;
  localparam time PERIOD = 100ns;
  localparam real VDD_ON = 1.8;
  localparam real VDD_DIP = 1.35;

  real vdd = 0.0;
  logic en = 1'b1;
  logic sclk = 1'b0;
  logic sdin = 1'b0;
  logic load = 1'b0;
  wire rst_n;
  wire [31:0] command;
  wire parity_error;
  wire [31:0] other_command;
  wire other_parity_error;

  leoset monitor (.vdd(vdd), .en(en), .rst_n(rst_n));

  command_register dut (
      .sclk(sclk), .sdin(sdin), .load(load), .rst_n(rst_n),
      .command(command), .parity_error(parity_error)
  );

  // A second register whose idle frame has odd body parity
  command_register #(.CHIP_ID(3'b011), .CHANNEL_ID(1'b1)) other (
      .sclk(sclk), .sdin(sdin), .load(load), .rst_n(rst_n),
      .command(other_command), .parity_error(other_parity_error)
  );

  // Scoreboard
  int checks = 0;
  int failures = 0;
  logic [31:0] taken = IDLE;
  logic refused = 1'b0;
  logic [31:0] shifted = '0;
  int counted = 0;
  int seed = 20261;

  function automatic logic [31:0] frame(input logic [2:0] chip, input logic [27:0] fields);
    return {chip, fields, ^{chip, fields}};
  endfunction

  task automatic check(input string what, input logic [31:0] expected_command, input logic expected_error);
    checks++;
    if (command !== expected_command || parity_error !== expected_error) begin
      failures++;
      $display("FAIL %s: expected command %h parity_error %b, seen command %h parity_error %b",
               what, expected_command, expected_error, command, parity_error);
    end
  endtask

  task automatic check_level(input string what, input logic expected, input logic seen);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("FAIL %s: expected %b, seen %b", what, expected, seen);
    end
  endtask

  // Check the idle frame of both registers after a reset
  task automatic check_idle(input string what);
    check(what, IDLE, 1'b0);
    checks++;
    if (other_command !== OTHER_IDLE || other_parity_error !== 1'b0) begin
      failures++;
      $display("FAIL %s, CHIP_ID 011 and CHANNEL_ID 1: expected command %h parity_error 0, seen command %h parity_error %b",
               what, OTHER_IDLE, other_command, other_parity_error);
    end
  endtask

  // Clock one edge with sdin and load set a quarter period before it
  task automatic clock_edge(input logic data, input logic take);
    #(PERIOD / 4) sdin = data;
    load = take;
    #(PERIOD / 4) sclk = 1'b1;
    #(PERIOD / 2) sclk = 1'b0;
  endtask

  task automatic shift_bits(input logic [127:0] data, input int count);
    for (int index = count - 1; index >= 0; index--) begin
      clock_edge(data[index], 1'b0);
      if (rst_n === 1'b1) begin
        shifted = {shifted[30:0], data[index]};
        counted++;
      end
    end
  endtask

  // Take the frame on a separate load edge and check the outcome
  task automatic load_edge(input string what, input logic data);
    check({what, ", before the load edge"}, taken, refused);
    clock_edge(data, 1'b1);
    if (rst_n === 1'b1) begin
      if (counted == 32 && !(^shifted) && shifted[31:29] == CHIP_ID) begin
        taken = shifted;
        refused = 1'b0;
      end else begin
        refused = 1'b1;
      end
      counted = 0;
    end
    #(PERIOD / 4) load = 1'b0;
    check(what, taken, refused);
  endtask

  task automatic send(input string what, input logic [127:0] data, input int count);
    shift_bits(data, count);
    load_edge($sformatf("%s (%0d bits)", what, count), !data[0]);
  endtask

  task automatic ramp_vdd(input real target, input real volts_per_us);
    real step;
    step = volts_per_us / 100.0;
    while (vdd != target) begin
      #10ns;
      if (vdd < target) vdd = (vdd + step > target) ? target : vdd + step;
      else vdd = (vdd - step < target) ? target : vdd - step;
    end
  endtask

  task automatic wait_reset(input string what, input logic level, input time limit);
    time start;
    start = $time;
    while (rst_n !== level && $time - start < limit) #(PERIOD);
    check_level(what, level, rst_n);
    if (rst_n === level) $display("%s at %0.1f us, vdd %0.3f V", what, $realtime / 1000.0, vdd);
  endtask

  // Clear the scoreboard's copy of the register in reset
  task automatic reset_scoreboard;
    taken = IDLE;
    refused = 1'b0;
    shifted = '0;
    counted = 0;
  endtask

  // Dip the supply below the falling threshold
  task automatic dip(input string what);
    ramp_vdd(VDD_DIP, 1.0);
    wait_reset({what, ": rst_n asserted by the dip"}, 1'b0, 20us);
    reset_scoreboard();
    check_idle({what, ", in reset"});
  endtask

  // Restore the supply and wait for release
  task automatic recover(input string what);
    ramp_vdd(VDD_ON, 1.0);
    wait_reset({what, ": rst_n released"}, 1'b1, 200us);
    check_idle({what, ", after release"});
  endtask

  // Build a good frame whose low bits complete the short frame after it.
  // The shift register then holds a good frame, so only the bit count can reject it.
  function automatic logic [31:0] lead_for(input logic [31:0] target, input int count);
    logic [31:0] lead;
    lead = frame(CHIP_ID, 28'h1234567);
    for (int index = 0; index < 32 - count; index++) lead[index] = target[count + index];
    if (^lead) lead[20] = !lead[20];
    return lead;
  endfunction

  logic [31:0] good;
  logic [31:0] target;
  logic [127:0] noise;
  int length;

  initial begin
    // Power up
    fork
      ramp_vdd(VDD_ON, 0.018);
      begin
        wait (vdd >= 1.4);
        check_level("rst_n low at 1.4 V during power-up", 1'b0, rst_n);
        check_idle("at 1.4 V during power-up");
      end
    join
    wait_reset("power-up: rst_n released", 1'b1, 200us);
    check_idle("after power-up");

    // Good frames
    $display("frames on sclk at 10 MHz");
    send("good frame", frame(CHIP_ID, 28'h2A5_C3E1), 32);
    send("good frame after a good frame", frame(CHIP_ID, 28'h0000_001), 32);
    send("good frame on channel 1", frame(CHIP_ID, 28'h8F0_0F02), 32);
    send("good frame of zero fields", frame(CHIP_ID, 28'h0), 32);

    // Short and long frames whose last 32 shifted bits would be good
    target = frame(CHIP_ID, 28'h315_6A93);
    send("lead of the 31-bit frame", lead_for(target, 31), 32);
    send("31-bit frame", target, 31);
    send("good frame after a rejection", frame(CHIP_ID, 28'h604_0A11), 32);

    send("lead of the 30-bit frame", lead_for(target, 30), 32);
    send("30-bit frame", target, 30);
    send("good frame after a rejection", frame(CHIP_ID, 28'h07A_E320), 32);

    send("33-bit frame", {1'b1, target}, 33);
    send("33-bit frame", {1'b0, target}, 33);
    send("good frame after a rejection", target, 32);

    // Long enough for a 6-bit count to wrap back to 32
    noise = {$random(seed), $random(seed), $random(seed), $random(seed)};
    send("96-bit frame", {noise[63:0], frame(CHIP_ID, 28'h5A5_A5A5)}, 96);
    send("load edge with no bits", '0, 0);
    send("good frame after a rejection", frame(CHIP_ID, 28'h1C0_0380), 32);
    send("second load edge", '0, 0);

    // Bad parity and other chip IDs
    good = frame(CHIP_ID, 28'h0F0_F0F0);
    send("frame with its parity bit flipped", good ^ 32'h1, 32);
    send("frame with a field bit flipped", good ^ 32'h0010_0000, 32);
    send("good frame after a rejection", good, 32);
    for (int chip = 0; chip < 8; chip++) begin
      if (chip[2:0] == CHIP_ID) continue;
      send($sformatf("frame for chip ID %03b", chip[2:0]), frame(chip[2:0], 28'h0F0_F0F0), 32);
    end
    send("good frame after a rejection", frame(CHIP_ID, 28'h3FF_FFFF), 32);

    // Random frames of assorted lengths, parity and chip IDs
    for (int index = 0; index < 60; index++) begin
      good = frame(($random(seed) & 3) == 0 ? 3'($random(seed)) : CHIP_ID, 28'($random(seed)));
      if (($random(seed) & 3) == 0) good[$unsigned($random(seed)) % 32] ^= 1'b1;
      case ($unsigned($random(seed)) % 8)
        0: length = 31;
        1: length = 33;
        2: length = 1 + $unsigned($random(seed)) % 40;
        default: length = 32;
      endcase
      noise = {$random(seed), $random(seed), $random(seed), $random(seed)};
      if (length > 32) noise[31:0] = good;
      else noise = good;
      send($sformatf("random frame %0d", index), noise, length);
    end

    // Reset in the middle of a frame
    $display("%0d checks before the supply dips", checks);
    good = frame(CHIP_ID, 28'h1B2_C3D4);
    send("good frame before the dip", good, 32);
    target = frame(CHIP_ID, 28'h7E5_5A01);
    shift_bits(target[31:16], 16);
    dip("dip after 16 bits");
    shift_bits(target[15:0], 16);
    load_edge("load edge in reset", 1'b1);
    check_idle("after a load edge in reset");
    recover("dip after 16 bits");
    send("first frame after the dip", target, 32);

    // Frame split by a reset
    target = frame(CHIP_ID, 28'h455_1234);
    shift_bits(target[31:16], 16);
    dip("dip inside a frame");
    recover("dip inside a frame");
    send("rest of the frame split by the dip", target[15:0], 16);
    send("good frame after the split frame", target, 32);

    $display("failures = %0d", failures);
    $display("logic bench finished after %0d checks", checks);
    $finish(0);
  end

  // Stop a bench that hangs
  initial begin
    #5ms;
    $display("logic bench stopped at its time limit");
    $finish(0);
  end

endmodule
