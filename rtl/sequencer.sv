// Wake-up sequencer of the phase shifter and the equalizer: enable, hold and ready from a clock count.
module sequencer_core #(
  parameter int HOLD_CYCLES  = 30,    // clk cycles from en to hold release
  parameter int READY_CYCLES = 50,    // clk cycles from en to ready
  parameter bit ORDER_LOGIC  = 1'b0   // order synchronizer, mode register and switch decoding
) (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  input  logic order,
  output logic en,
  output logic en2,
  output logic hold,
  output logic ready,
  output logic pin1,
  output logic dump1,
  output logic load1,
  output logic pin2,
  output logic dump2
);

  localparam int WIDTH = 6;

  initial begin
    assert (HOLD_CYCLES > 0 && HOLD_CYCLES < READY_CYCLES && READY_CYCLES < 2 ** WIDTH)
      else $fatal(1, "sequencer: counts must satisfy 0 < HOLD_CYCLES < READY_CYCLES < %0d", 2 ** WIDTH);
  end

  // wake low clears everything without a clock edge, so power-down works with clk stopped
  logic clear_n;
  assign clear_n = rst_n & wake;

  logic restart;    // the synchronized order differs from the mode register
  logic mode;       // high for the second-order mode
  logic wake_next;  // input of the last synchronizer stage

  // WAKE SYNCHRONIZER
  logic wake_meta;
  logic wake_sync;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      wake_sync <= wake_next;
    end

  assign en = wake_sync;

  // ORDER LOGIC
  if (ORDER_LOGIC) begin : order_logic
    logic wake_settle;
    logic order_meta;
    logic order_sync;

    // The order flops see rst_n only. A restart acts as wake low, and if it cleared them too, a
    // wake in order high would hold order_sync at 0 and en would never rise.
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        order_meta <= 1'b0;
        order_sync <= 1'b0;
      end else begin
        order_meta <= order;
        order_sync <= order_meta;
      end

    // mode changes only while en is low, so en and mode never switch at the same edge
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        mode <= 1'b0;
      else if (!en)
        mode <= order_sync;

    assign restart = order_sync != mode;

    // en waits one more edge than in the shifter. After a stopped clock or a reset, order_sync
    // first holds a fresh sample after the second edge, so the third edge is the first that can
    // compare it with the mode.
    always_ff @(posedge clk or negedge clear_n)
      if (!clear_n)
        wake_settle <= 1'b0;
      else
        wake_settle <= wake_meta;

    assign wake_next = wake_settle & !restart;
  end else begin : shifter
    assign mode = 1'b0;
    assign restart = 1'b0;
    assign wake_next = wake_meta;
  end

  // COUNTER AND OUTPUTS
  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      hold  <= 1'b1;
      ready <= 1'b0;
    end else if (restart) begin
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

  // SWITCH DECODING
  // Each output reads every register once, and mode changes only with en low and hold high, so no
  // single register change can glitch an output. dump1 equals !(pin1 | load1) in every reachable
  // state, because hold is high whenever en is low.
  assign en2   = en & mode;
  assign load1 = en & mode;
  assign pin1  = !mode & !hold;
  assign pin2  = mode & !hold;
  assign dump1 = !(en & (mode | !hold));
  assign dump2 = !(mode & !hold);

endmodule

// The phase shifter's sequencer, without the order logic.
module sequencer #(
  parameter int HOLD_CYCLES  = 30,
  parameter int READY_CYCLES = 50
) (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  output logic en,
  output logic hold,
  output logic ready
);

  sequencer_core #(.HOLD_CYCLES(HOLD_CYCLES), .READY_CYCLES(READY_CYCLES), .ORDER_LOGIC(1'b0)) core (
    .clk, .rst_n, .wake, .order(1'b0), .en, .en2(), .hold, .ready,
    .pin1(), .dump1(), .load1(), .pin2(), .dump2()
  );

endmodule
