// Wake-up sequencer of the phase shifter: enable, hold and ready from a clock count.
module sequencer #(
  parameter int HOLD_CYCLES  = 30,   // clk cycles from en to hold release
  parameter int READY_CYCLES = 50    // clk cycles from en to ready
) (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  output logic en,
  output logic hold,
  output logic ready
);

  localparam int WIDTH = 6;

  initial begin
    assert (HOLD_CYCLES > 0 && HOLD_CYCLES < READY_CYCLES && READY_CYCLES < 2 ** WIDTH)
      else $fatal(1, "sequencer: counts must satisfy 0 < HOLD_CYCLES < READY_CYCLES < %0d", 2 ** WIDTH);
  end

  // wake low clears everything without a clock edge, so power-down works with clk stopped
  logic clear_n;
  assign clear_n = rst_n & wake;

  // WAKE SYNCHRONIZER
  logic wake_meta;
  logic wake_sync;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      wake_sync <= wake_meta;
    end

  assign en = wake_sync;

  // COUNTER AND OUTPUTS
  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      hold  <= 1'b1;
      ready <= 1'b0;
    end else if (wake_sync) begin
      if (count != WIDTH'(READY_CYCLES))
        count <= count + 1'b1;
      if (count == WIDTH'(HOLD_CYCLES - 1))
        hold <= 1'b0;
      if (count == WIDTH'(READY_CYCLES - 1))
        ready <= 1'b1;
    end

endmodule
