`timescale 1ns / 1ps

module tb_reset;

  localparam realtime PERIOD = 50.0;        // 20 MHz
  localparam int WAKE_CODES  = 3;           // wake before reset: 0, 1, x
  localparam int CLOCK_MODES = 4;           // running, stopped low, stopped high, unknown
  localparam int RESET_CODES = 2;           // rst_n before reset: 1, x
  localparam int CASES = WAKE_CODES * CLOCK_MODES * RESET_CODES;
  localparam int AWAKE_CYCLES = 64;         // past the ready count
  localparam int SHOWN = 40;                // lines printed

  logic clk_run = 1'b0;
  logic started = 1'b0;
  logic [CASES-1:0] wake;
  logic [CASES-1:0] rst_n;
  wire  [CASES-1:0] clk;
  wire  [CASES-1:0] en;
  wire  [CASES-1:0] hold;
  wire  [CASES-1:0] ready;

  always #(PERIOD / 2) clk_run = ~clk_run;

  // CASES
  function automatic logic level(input int code);
    case (code)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic string describe(input int index);
    string clock_names[CLOCK_MODES] = '{"running", "stopped low", "stopped high", "unknown"};
    return $sformatf("wake %b and rst_n %b before reset, clock %s", level(index % WAKE_CODES),
                     level(index / (WAKE_CODES * CLOCK_MODES) ? 2 : 1),
                     clock_names[(index / WAKE_CODES) % CLOCK_MODES]);
  endfunction

  // Every clock follows clk_run once started rises, which it does in a low half of clk_run.
  for (genvar index = 0; index < CASES; index++) begin : cases
    localparam int CLOCK_MODE = (index / WAKE_CODES) % CLOCK_MODES;
    localparam logic STOP_LEVEL = CLOCK_MODE == 1 ? 1'b0 : CLOCK_MODE == 2 ? 1'b1 : 1'bx;

    assign clk[index] = (CLOCK_MODE == 0 || started) ? clk_run : STOP_LEVEL;

    sequencer dut (.clk(clk[index]), .rst_n(rst_n[index]), .wake(wake[index]),
                   .en(en[index]), .hold(hold[index]), .ready(ready[index]));
  end

  // CHECKS
  int checks = 0;
  int unknown_outputs = 0;

  int shown = 0;

  task automatic count_unknown(input string moment);
    logic [2:0] seen;
    for (int index = 0; index < CASES; index++) begin
      seen = {en[index], hold[index], ready[index]};
      checks++;
      if ($isunknown(seen)) begin
        foreach (seen[bit_index])
          if ($isunknown(seen[bit_index])) unknown_outputs++;
        shown++;
        if (shown <= SHOWN)
          $display("UNKNOWN %0.1f ns %s, %s: en hold ready %b", $realtime, moment, describe(index),
                   seen);
      end
    end
  endtask

  // RUN
  // Inputs start unknown and take their levels at 10 ns, so every clear is an event and no
  // case depends on the order of the time-zero updates.
  initial begin
    #10.0;
    for (int index = 0; index < CASES; index++) begin
      wake[index] = level(index % WAKE_CODES);
      rst_n[index] = level(index / (WAKE_CODES * CLOCK_MODES) ? 2 : 1);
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
    #3.0;
    count_unknown("after wake fell in reset");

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

    $display("tb_reset: %0d cases, %0d checks, %0d unknown outputs", CASES, checks, unknown_outputs);
    $finish;
  end

endmodule
