// Self-checking testbench of the wake-up sequencer against the power-down and wake cases.
`timescale 1ns / 1ps

module tb_dr6;

  localparam int HOLD_CYCLES  = 30;
  localparam int READY_CYCLES = 50;
  localparam realtime PERIOD = 50.0;        // 20 MHz
  localparam realtime READY_LIMIT = 3000.0; // wake rise to ready, fixed by the wake budget
  localparam realtime REACT = 20.0;         // async power-down response
  localparam realtime SLACK = 5.0;          // cell delays of the gate netlist

  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  wire en, hold, ready;

  int passed = 0;
  int failed = 0;

`ifdef GATE_LEVEL
  sequencer dut (.clk, .rst_n, .wake, .en, .hold, .ready);
`else
  sequencer #(.HOLD_CYCLES(HOLD_CYCLES), .READY_CYCLES(READY_CYCLES))
    dut (.clk, .rst_n, .wake, .en, .hold, .ready);
`endif

  // CLOCK
  // The clock halts at its present level when clk_run falls, so no edge follows.
  always begin
    wait (clk_run);
    #(PERIOD / 2) if (clk_run) clk = ~clk;
  end

  int clk_edges = 0;
  always @(posedge clk) clk_edges++;

  // EDGE TIMES
  realtime t_en, t_hold, t_ready;
  always @(posedge en) t_en = $realtime;
  always @(negedge hold) if (hold === 1'b0) t_hold = $realtime;
  always @(posedge ready) if (ready === 1'b1) t_ready = $realtime;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic clear_times();
    t_en = -1.0;
    t_hold = -1.0;
    t_ready = -1.0;
  endtask

  function automatic bit near(input realtime value, input realtime target);
    return value >= target - SLACK && value <= target + SLACK;
  endfunction

  // Full count from a release at t_start: en on the second edge, then the fixed counts.
  task automatic check_count(input string name, input realtime t_start);
    check({name, " en after synchronizer"},
          t_en > t_start + PERIOD - SLACK && t_en <= t_start + 2 * PERIOD + SLACK,
          $sformatf("en %0.1f ns after release", t_en - t_start));
    check({name, " hold release count"}, near(t_hold - t_en, HOLD_CYCLES * PERIOD),
          $sformatf("hold falls %0.1f ns after en", t_hold - t_en));
    check({name, " ready count"}, near(t_ready - t_en, READY_CYCLES * PERIOD),
          $sformatf("ready rises %0.1f ns after en", t_ready - t_en));
    check({name, " ready within 3.0 us"}, t_ready > 0 && t_ready - t_start <= READY_LIMIT,
          $sformatf("ready %0.1f ns after release", t_ready - t_start));
  endtask

  task automatic check_off(input string name);
    check({name, " off within 20 ns"}, en === 1'b0 && hold === 1'b1 && ready === 1'b0,
          $sformatf("en=%b hold=%b ready=%b", en, hold, ready));
  endtask

  realtime phases[6] = '{0.5, 7.0, 18.0, 25.0, 36.0, 49.5};
  realtime t_start;
  int edges_before;

  initial begin
    // RESET
    #(3 * PERIOD) clk_run = 1'b1;
    #(2 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD);
    check("reset", en === 1'b0 && hold === 1'b1 && ready === 1'b0,
          $sformatf("en=%b hold=%b ready=%b", en, hold, ready));

    // NORMAL WAKE AT SEVERAL CLOCK PHASES
    foreach (phases[i]) begin
      wake = 1'b0;
      #(3 * PERIOD);
      @(posedge clk);
      #(phases[i]);
      clear_times();
      wake = 1'b1;
      t_start = $realtime;
      #(READY_LIMIT + 2 * PERIOD);
      check_count($sformatf("(a) phase %0.1f ns", phases[i]), t_start);
    end

    // CLOCK STOPPED AT THE WAKE FALL
    @(posedge clk);
    #2.0;
    clk_run = 1'b0;
    edges_before = clk_edges;
    wake = 1'b0;
    #(REACT);
    check_off("(b) clock stopped");
    #1000.0;
    check("(b) stays off without clock", en === 1'b0 && hold === 1'b1 && ready === 1'b0
          && clk_edges == edges_before,
          $sformatf("en=%b hold=%b ready=%b, %0d clock edges", en, hold, ready,
                    clk_edges - edges_before));

    // 30 NS LOW PULSE ON WAKE
    clk_run = 1'b1;
    #(3 * PERIOD + 11.0);
    wake = 1'b1;
    #(READY_LIMIT + 2 * PERIOD);
    check("(c) running before pulse", en === 1'b1 && hold === 1'b0 && ready === 1'b1,
          $sformatf("en=%b hold=%b ready=%b", en, hold, ready));
    @(posedge clk);
    #13.0;
    clear_times();
    wake = 1'b0;
    #(REACT);
    check_off("(c) wake pulse");
    #10.0;
    wake = 1'b1;
    t_start = $realtime;
    #(READY_LIMIT + 2 * PERIOD);
    check_count("(c) after pulse", t_start);

    // ASYNCHRONOUS RESET PULSE
    @(posedge clk);
    #31.0;
    clear_times();
    rst_n = 1'b0;
    #(REACT);
    check_off("(d) reset pulse");
    #10.0;
    rst_n = 1'b1;
    t_start = $realtime;
    #(READY_LIMIT + 2 * PERIOD);
    check_count("(d) after reset", t_start);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #200us;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
