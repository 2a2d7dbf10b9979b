`timescale 1ns / 1ps

module tb_reset_eq;

  localparam realtime PERIOD = 50.0;        // 20 MHz
  localparam int WAKE_CODES  = 3;           // wake before reset: 0, 1, x
  localparam int CLOCK_MODES = 4;           // running, stopped low, stopped high, unknown
  localparam int RESET_CODES = 2;           // rst_n before reset: 1, x
  localparam int ORDER_CODES = 3;           // order before reset: 0, 1, x
  localparam int CASES = WAKE_CODES * CLOCK_MODES * RESET_CODES * ORDER_CODES;
  localparam int AWAKE_CYCLES = 64;         // past the ready count and one restart
  localparam int OUTPUTS = 9;
  localparam int SHOWN = 40;                // lines printed

  logic clk_run = 1'b0;
  logic started = 1'b0;
  logic [CASES-1:0] wake;
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] order;
  wire  [CASES-1:0] clk;
  wire  [OUTPUTS-1:0] outputs [CASES];

  always #(PERIOD / 2) clk_run = ~clk_run;

  // CASES
  function automatic logic level(input int code);
    case (code)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic int wake_code(input int index);
    return index % WAKE_CODES;
  endfunction

  function automatic int clock_mode(input int index);
    return (index / WAKE_CODES) % CLOCK_MODES;
  endfunction

  function automatic int reset_code(input int index);
    return (index / (WAKE_CODES * CLOCK_MODES)) % RESET_CODES ? 2 : 1;
  endfunction

  function automatic int order_code(input int index);
    return index / (WAKE_CODES * CLOCK_MODES * RESET_CODES);
  endfunction

  // An unknown order becomes high in reset, so that the first wake restarts once.
  function automatic logic order_after(input int index);
    return order_code(index) != 0;
  endfunction

  function automatic string describe(input int index);
    string clock_names[CLOCK_MODES] = '{"running", "stopped low", "stopped high", "unknown"};
    return $sformatf("wake %b, rst_n %b and order %b before reset, clock %s", level(wake_code(index)),
                     level(reset_code(index)), level(order_code(index)), clock_names[clock_mode(index)]);
  endfunction

  // Every clock follows clk_run once started rises, which it does in a low half of clk_run.
  for (genvar index = 0; index < CASES; index++) begin : cases
    localparam int CLOCK_MODE = (index / WAKE_CODES) % CLOCK_MODES;
    localparam logic STOP_LEVEL = CLOCK_MODE == 1 ? 1'b0 : CLOCK_MODE == 2 ? 1'b1 : 1'bx;

    assign clk[index] = (CLOCK_MODE == 0 || started) ? clk_run : STOP_LEVEL;

    sequencer_eq dut (.clk(clk[index]), .rst_n(rst_n[index]), .wake(wake[index]), .order(order[index]),
                      .en1(outputs[index][8]), .en2(outputs[index][7]), .hold(outputs[index][6]),
                      .ready(outputs[index][5]), .pin1(outputs[index][4]), .dump1(outputs[index][3]),
                      .load1(outputs[index][2]), .pin2(outputs[index][1]), .dump2(outputs[index][0]));
  end

  // CHECKS
  int checks = 0;
  int unknown_outputs = 0;
  int shown = 0;

  task automatic count_unknown(input string moment);
    logic [OUTPUTS-1:0] seen;
    for (int index = 0; index < CASES; index++) begin
      seen = outputs[index];
      checks++;
      if ($isunknown(seen)) begin
        foreach (seen[bit_index])
          if ($isunknown(seen[bit_index])) unknown_outputs++;
        shown++;
        if (shown <= SHOWN)
          $display("UNKNOWN %0.1f ns %s, %s: en1 en2 hold ready pin1 dump1 load1 pin2 dump2 %b", $realtime,
                   moment, describe(index), seen);
      end
    end
  endtask

  // RUN
  // Inputs start unknown and take their levels at 10 ns, so every clear is an event and no
  // case depends on the order of the time-zero updates.
  initial begin
    #10.0;
    for (int index = 0; index < CASES; index++) begin
      wake[index] = level(wake_code(index));
      rst_n[index] = level(reset_code(index));
      order[index] = level(order_code(index));
    end

    #300.0;
    rst_n = '0;
    #3.0;
    count_unknown("after reset asserted");
    repeat (6) begin
      #(PERIOD);
      count_unknown("in reset");
    end

    #(PERIOD - 6.0);
    wake = '0;
    for (int index = 0; index < CASES; index++)
      order[index] = order_after(index);
    #3.0;
    count_unknown("after wake and order took their levels in reset");

    #(2 * PERIOD - 3.0);
    rst_n = '1;
    #3.0;
    count_unknown("after reset released with wake low");

    #(PERIOD - 3.0);
    started = 1'b1;
    repeat (10) begin
      #(PERIOD);
      count_unknown("asleep after the release");
    end

    #(PERIOD - 3.0);
    wake = '1;
    repeat (AWAKE_CYCLES) begin
      #(PERIOD);
      count_unknown("awake after the release");
    end

    wake = '0;
    #3.0;
    count_unknown("after wake fell");

    $display("tb_reset_eq: %0d cases, %0d checks, %0d unknown outputs", CASES, checks, unknown_outputs);
    $finish;
  end

endmodule
