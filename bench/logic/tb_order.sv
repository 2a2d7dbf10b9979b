`timescale 1ns / 1ps

module tb_order;

  localparam int HOLD_CYCLES  = 30;
  localparam int READY_CYCLES = 50;
  localparam realtime PERIOD = 50.0;        // 20 MHz
  localparam realtime READY_LIMIT = 3000.0; // wake or order change to ready, from the wake budget
  localparam realtime REACT = 20.0;         // asynchronous power-down response
  localparam realtime SLACK = 5.0;          // cell delays of the gate netlist
  localparam int SHOWN = 40;                // failure lines printed

  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  logic order = 1'b0;
  wire en1, en2, hold, ready, pin1, dump1, load1, pin2, dump2;

  sequencer_eq dut (.clk, .rst_n, .wake, .order, .en1, .en2, .hold, .ready, .pin1, .dump1, .load1, .pin2,
                    .dump2);

  // CLOCK
  // The clock halts at its present level when clk_run falls, so no edge follows.
  always begin
    wait (clk_run);
    #(PERIOD / 2) if (clk_run) clk = ~clk;
  end

  // EDGE TIMES AND COUNTS
  realtime t_en, t_en_fall, t_hold, t_ready, t_ready_fall;
  int en_rises, en_falls, ready_falls;

  always @(posedge en1) if (en1 === 1'b1) begin
    t_en = $realtime;
    en_rises++;
  end
  always @(negedge en1) if (en1 === 1'b0) begin
    t_en_fall = $realtime;
    en_falls++;
  end
  always @(negedge hold) if (hold === 1'b0) t_hold = $realtime;
  always @(posedge ready) if (ready === 1'b1) t_ready = $realtime;
  always @(negedge ready) if (ready === 1'b0) begin
    t_ready_fall = $realtime;
    ready_falls++;
  end

  task automatic clear_times();
    t_en = -1.0;
    t_en_fall = -1.0;
    t_hold = -1.0;
    t_ready = -1.0;
    t_ready_fall = -1.0;
    en_rises = 0;
    en_falls = 0;
    ready_falls = 0;
  endtask

  // CHECKS
  int cases = 0;
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic bit near(input realtime value, input realtime target);
    return value >= target - SLACK && value <= target + SLACK;
  endfunction

  function automatic string levels();
    return $sformatf("en1 %b en2 %b hold %b ready %b pin1 %b dump1 %b load1 %b pin2 %b dump2 %b", en1, en2, hold,
                     ready, pin1, dump1, load1, pin2, dump2);
  endfunction

  // Full count from a cause at t_start whose en rises between low and high periods later.
  task automatic check_count(input string name, input realtime t_start, input int low, input int high);
    check({name, ", en1 after the cause"},
          t_en > t_start + low * PERIOD - SLACK && t_en <= t_start + high * PERIOD + SLACK,
          $sformatf("en1 rose %0.1f ns after it", t_en - t_start));
    check({name, ", hold release count"}, near(t_hold - t_en, HOLD_CYCLES * PERIOD),
          $sformatf("hold fell %0.1f ns after en1", t_hold - t_en));
    check({name, ", ready count"}, near(t_ready - t_en, READY_CYCLES * PERIOD),
          $sformatf("ready rose %0.1f ns after en1", t_ready - t_en));
    check({name, ", ready within 3.0 us"}, t_ready > t_start && t_ready - t_start <= READY_LIMIT,
          $sformatf("ready rose %0.1f ns after the cause", t_ready - t_start));
  endtask

  task automatic check_off(input string name);
    check({name, ", powered down"}, {en1, en2, hold, ready, pin1, dump1, load1, pin2, dump2} === 9'b001001001,
          levels());
  endtask

  // en high, hold high: order high feeds the second section from the first one's on-chip loads
  task automatic check_held(input string name, input logic mode);
    check({name, ", in hold"}, {en1, en2, hold, ready, pin1, dump1, load1, pin2, dump2}
          === (mode ? 9'b111000101 : 9'b101001001), levels());
  endtask

  task automatic check_ready(input string name, input logic mode);
    check({name, ", ready"}, {en1, en2, hold, ready, pin1, dump1, load1, pin2, dump2}
          === (mode ? 9'b110100110 : 9'b100110001), levels());
  endtask

  // Wakes in the given order at a phase after a rising edge and runs the full count.
  task automatic wake_in(input string name, input logic mode, input realtime phase);
    realtime t_start;
    cases++;
    wake = 1'b0;
    #(3 * PERIOD);
    @(posedge clk);
    #(10.0);
    order = mode;
    @(posedge clk);
    #(phase);
    clear_times();
    wake = 1'b1;
    t_start = $realtime;
    #(REACT);
    check_off({name, ", before en1"});
    #(2 * PERIOD + 15.0 * PERIOD);
    check_held(name, mode);
    #(READY_LIMIT);
    check_count(name, t_start, 2, 3);
    check_ready(name, mode);
    check({name, ", one en1 rise"}, en_rises == 1, $sformatf("%0d rises", en_rises));
  endtask

  // Wakes in the present order, then changes it at a phase after the given edge from en1.
  task automatic change_order(input string name, input int edges, input realtime phase);
    realtime t_start;
    logic mode;
    logic was_ready;
    cases++;
    mode = !order;
    wake = 1'b0;
    #(3 * PERIOD);
    @(posedge clk);
    #(21.0);
    wake = 1'b1;
    @(posedge en1);
    repeat (edges) @(posedge clk);
    #(phase);
    clear_times();
    was_ready = ready;
    order = mode;
    t_start = $realtime;
    #(3 * PERIOD + REACT);
    check({name, ", en1 falls at the third edge"},
          t_en_fall > t_start + 2 * PERIOD && t_en_fall <= t_start + 3 * PERIOD + SLACK,
          $sformatf("en1 fell %0.1f ns after the change", t_en_fall - t_start));
    if (was_ready)
      check({name, ", ready falls with en1"}, near(t_ready_fall, t_en_fall),
            $sformatf("ready fell %0.1f ns after the change", t_ready_fall - t_start));
    #(READY_LIMIT);
    check_count(name, t_start, 4, 5);
    check_ready(name, mode);
    check({name, ", one restart"}, en_falls == 1 && en_rises == 1,
          $sformatf("en1 fell %0d and rose %0d times", en_falls, en_rises));
  endtask

  realtime phases[4] = '{0.5, 18.0, 36.0, 49.5};

  initial begin
    realtime t_start;

    // RESET
    #(3 * PERIOD) clk_run = 1'b1;
    #(2 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD);
    check_off("reset");

    // WAKE IN EACH ORDER AT SEVERAL PHASES
    foreach (phases[index]) begin
      wake_in($sformatf("(a) order high, phase %0.1f ns", phases[index]), 1'b1, phases[index]);
      wake_in($sformatf("(b) order low, phase %0.1f ns", phases[index]), 1'b0, phases[index]);
    end

    // ORDER CHANGES WHILE AWAKE
    // The last wake left order low.
    change_order("(c) order raised after ready", 2 * READY_CYCLES, 13.0);
    change_order("(d) order lowered during hold", 10, 31.0);
    change_order("(e) order raised after hold release", HOLD_CYCLES + 5, 7.0);
    change_order("(f) order lowered at en1", 0, 44.0);

    // A second change while the first one's restart runs restarts the count again.
    cases++;
    repeat (5) @(posedge clk);
    #(17.0);
    clear_times();
    order = !order;
    repeat (3) @(posedge clk);
    #(20.0);
    check("(k) change in the restart, en1 low", en1 === 1'b0, levels());
    order = !order;
    t_start = $realtime;
    #(READY_LIMIT);
    check("(k) change in the restart, ready within 3.0 us", t_ready > t_start && t_ready - t_start <= READY_LIMIT,
          $sformatf("ready rose %0.1f ns after the second change", t_ready - t_start));
    check_ready("(k) change in the restart", order);

    // SHORT ORDER PULSES AFTER READY
    // 30 ns across a rising edge, so one edge samples it and the count restarts once.
    cases++;
    repeat (5) @(posedge clk);
    #(40.0);
    clear_times();
    order = !order;
    t_start = $realtime;
    #(30.0);
    order = !order;
    #(3 * PERIOD + READY_LIMIT);
    check("(g) pulse across an edge, one restart", en_falls == 1 && en_rises == 1 && ready_falls == 1,
          $sformatf("en1 fell %0d and rose %0d times, ready fell %0d times", en_falls, en_rises, ready_falls));
    check("(g) pulse across an edge, ready within 3.0 us", t_ready > t_start && t_ready - t_start <= READY_LIMIT,
          $sformatf("ready rose %0.1f ns after the pulse", t_ready - t_start));
    check_ready("(g) pulse across an edge", order);

    // 10 ns within the high half, so no edge sees it.
    cases++;
    @(posedge clk);
    #(8.0);
    clear_times();
    order = !order;
    #(10.0);
    order = !order;
    #(10 * PERIOD);
    check("(h) pulse between edges, no restart", en_falls == 0 && ready_falls == 0,
          $sformatf("en1 fell %0d times, ready %0d times", en_falls, ready_falls));
    check_ready("(h) pulse between edges", order);

    // RELEASE FROM RESET IN ORDER HIGH WITH WAKE HIGH
    // With the order flops cleared by wake this case never raised en.
    cases++;
    @(posedge clk);
    #(12.0);
    rst_n = 1'b0;
    #(REACT);
    check_off("(i) reset in order high");
    order = 1'b1;
    #(2 * PERIOD);
    clear_times();
    rst_n = 1'b1;
    t_start = $realtime;
    #(READY_LIMIT + PERIOD);
    check_count("(i) release in order high", t_start, 3, 4);
    check_ready("(i) release in order high", 1'b1);
    check("(i) release in order high, one en1 rise", en_rises == 1, $sformatf("%0d rises", en_rises));

    // ORDER CHANGED WITH THE CLOCK STOPPED AT THE WAKE FALL
    cases++;
    @(posedge clk);
    #(2.0);
    clk_run = 1'b0;
    wake = 1'b0;
    #(REACT);
    check_off("(j) clock stopped at the wake fall");
    #(500.0);
    order = 1'b0;
    #(500.0);
    wake = 1'b1;
    #(100.0);
    check_off("(j) wake with the clock stopped");
    clear_times();
    clk_run = 1'b1;
    t_start = $realtime;
    #(READY_LIMIT + 2 * PERIOD);
    check_count("(j) clock restarted in order low", t_start, 3, 4);
    check_ready("(j) clock restarted in order low", 1'b0);
    check("(j) clock restarted in order low, one en1 rise", en_rises == 1, $sformatf("%0d rises", en_rises));

    $display("tb_order: %0d cases, %0d checks, %0d failures", cases, checks, failures);
    $finish;
  end

  initial begin
    #400us;
    $display("FAIL timeout");
    $display("tb_order: %0d cases, %0d checks, %0d failures", cases, checks, failures + 1);
    $finish;
  end

endmodule
