// Command register

module command_register #(
    parameter logic [2:0] CHIP_ID = 3'b101,
    parameter logic CHANNEL_ID = 1'b0
) (
    input  logic        sclk,
    input  logic        sdin,
    input  logic        load,
    input  logic        rst_n,
    output logic [31:0] command,
    output logic        parity_error
);

  // Idle frame: every field at zero, even parity over all 32 bits
  localparam logic [30:0] IDLE_BODY = {CHIP_ID, CHANNEL_ID, 27'd0};
  localparam logic [31:0] IDLE = {IDLE_BODY, ^IDLE_BODY};

  logic [31:0] shift;
  logic [5:0]  count;
  logic        rejected;

  wire complete = (count == 6'd32);
  wire accepted = complete && !(^shift) && (shift[31:29] == CHIP_ID);

  // Shift and count on sclk; a load edge shifts no bit and clears the count
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0;
      count <= '0;
      command <= IDLE;
      rejected <= 1'b0;
    end else if (load) begin
      count <= '0;
      if (accepted) begin
        command <= shift;
        rejected <= 1'b0;
      end else begin
        rejected <= 1'b1;
      end
    end else begin
      shift <= {shift[30:0], sdin};
      // Saturate past 32 so that a long frame is never taken as complete
      if (count != 6'd33) count <= count + 6'd1;
    end
  end

  assign parity_error = rejected || (^command);

endmodule
