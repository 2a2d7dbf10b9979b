`timescale 1ns / 1ps

module tb_sequencer;

  localparam int HOLD_CYCLES  = 30;
  localparam int READY_CYCLES = 50;
  localparam int SYNC_EDGES   = 2;          // wake synchronizer depth
  localparam int SEQUENCES    = 400;
  localparam int unsigned SEED = 32'h2545_f491;
  localparam int SHOWN        = 40;         // mismatch lines printed
  localparam realtime PERIOD  = 50.0;       // 20 MHz
  localparam realtime HALF    = PERIOD / 2;
  localparam realtime SETTLE  = 3.0;        // check delay after an edge or an input change
  localparam realtime GUARD   = 4.0;        // least gap between an input edge and a clock edge
  localparam int PHASE_STEPS  = 35;         // 0.5 ns steps from GUARD to HALF - GUARD

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic wake;
  wire en, hold, ready;

  sequencer dut (.clk, .rst_n, .wake, .en, .hold, .ready);

  // CLOCK
  // A stop request in the high half holds clk high, one in the low half holds it low.
  always begin
    wait (clock_on);
    clk = 1'b1;
    #(HALF);
    wait (clock_on);
    clk = 1'b0;
    #(HALF);
  end

  // RANDOM DRAWS
  int unsigned state = SEED;

  function automatic int unsigned draw(input int unsigned span);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state % span;
  endfunction

  function automatic int unsigned draw_range(input int unsigned low, input int unsigned high);
    return low + draw(high - low + 1);
  endfunction

  // Input edges stay GUARD away from both clock edges, so the RTL and the gate netlist
  // see the same order of events.
  function automatic realtime draw_phase_high();
    return GUARD + 0.5 * draw(PHASE_STEPS);
  endfunction

  function automatic realtime draw_phase_low();
    return HALF + draw_phase_high();
  endfunction

  function automatic realtime draw_phase();
    return draw(2) ? draw_phase_low() : draw_phase_high();
  endfunction

  // REFERENCE MODEL
  int edges_awake = 0;                      // rising edges since wake and rst_n were both last high

  always @(posedge clk)
    if (wake === 1'b1 && rst_n === 1'b1 && edges_awake < SYNC_EDGES + READY_CYCLES)
      edges_awake++;

  always @(wake or rst_n)
    if (wake !== 1'b1 || rst_n !== 1'b1)
      edges_awake = 0;

  function automatic logic [2:0] expected();
    return {edges_awake >= SYNC_EDGES,
            edges_awake < SYNC_EDGES + HOLD_CYCLES,
            edges_awake >= SYNC_EDGES + READY_CYCLES};
  endfunction

  // CHECKS
  bit checking = 1'b0;
  int checks = 0;
  int failures = 0;
  string step = "reset";

  task automatic compare(input string moment);
    logic [2:0] seen;
    logic [2:0] wanted;
    seen = {en, hold, ready};
    wanted = expected();
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= SHOWN)
        $display("MISMATCH %0.1f ns %s, %s: en hold ready %b, model %b",
                 $realtime, moment, step, seen, wanted);
    end
  endtask

  always @(clk)
    if (checking) begin
      #(SETTLE);
      compare(clk ? "after a rising edge" : "after a falling edge");
    end

  // COVERAGE
  int short_pulses = 0;                     // wake fell with hold still high
  int long_pulses = 0;                      // wake fell after hold release
  int ready_pulses = 0;                     // wake fell with ready high
  int falls_in_count = 0;                   // wake fell with en high and ready low
  int resets_in_hold = 0;                   // rst_n fell with en high and hold high
  int clock_stops = 0;
  int wakes_without_clock = 0;              // wake rose with the clock stopped
  int releases_by_reset = 0;                // rst_n rose with wake already high

  task automatic record(input logic wake_level, input logic rst_n_level);
    logic model_en, model_hold, model_ready;
    {model_en, model_hold, model_ready} = expected();
    if (wake === 1'b1 && wake_level === 1'b0 && rst_n === 1'b1) begin
      if (model_hold) short_pulses++;
      else long_pulses++;
      if (model_ready) ready_pulses++;
      if (model_en && !model_ready) falls_in_count++;
    end
    if (rst_n === 1'b1 && rst_n_level === 1'b0 && model_en && model_hold) resets_in_hold++;
    if (wake === 1'b0 && wake_level === 1'b1 && !clock_on) wakes_without_clock++;
    if (rst_n === 1'b0 && rst_n_level === 1'b1 && wake === 1'b1 && wake_level === 1'b1)
      releases_by_reset++;
  endtask

  task automatic coverage_hole(input string name, input int count);
    if (count == 0) begin
      failures++;
      $display("COVERAGE never reached: %s", name);
    end
  endtask

  // STIMULUS STEPS
  task automatic drive(input logic wake_level, input logic rst_n_level);
    record(wake_level, rst_n_level);
    wake = wake_level;
    rst_n = rst_n_level;
    #(SETTLE);
    compare("after an input change");
  endtask

  // Waits for the count-th rising edge from now, then phase more.
  task automatic after_edges(input int count, input realtime phase);
    repeat (count) @(posedge clk);
    #(phase);
  endtask

  // Drives two edges in one clock cycle, the first in the high half and the second in the low half.
  task automatic short_pulse(input logic wake_first, input logic rst_n_first,
                             input logic wake_second, input logic rst_n_second);
    realtime first, second;
    first = draw_phase_high();
    second = draw_phase_low();
    after_edges(1, first);
    drive(wake_first, rst_n_first);
    #(second - first - SETTLE);
    drive(wake_second, rst_n_second);
  endtask

  task automatic stop_clock();
    after_edges(1, draw_phase());
    clock_on = 1'b0;
    clock_stops++;
    #(PERIOD);
  endtask

  task automatic start_clock();
    #(GUARD + draw(200));
    clock_on = 1'b1;
  endtask

  // SEQUENCES
  task automatic wake_pulse(input int index);
    int edges;
    case (draw(6))
      0: edges = 0;
      1: edges = draw_range(1, HOLD_CYCLES - 2);
      2: edges = draw_range(HOLD_CYCLES - 1, HOLD_CYCLES + 5);
      3: edges = draw_range(HOLD_CYCLES + 6, READY_CYCLES - 1);
      4: edges = draw_range(READY_CYCLES, READY_CYCLES + 5);
      default: edges = draw_range(READY_CYCLES + 6, 2 * READY_CYCLES);
    endcase
    step = $sformatf("sequence %0d, wake high for %0d rising edges", index, edges);
    if (edges == 0)
      short_pulse(1'b1, 1'b1, 1'b0, 1'b1);
    else begin
      after_edges(1, draw_phase());
      drive(1'b1, 1'b1);
      after_edges(edges, draw_phase());
      drive(1'b0, 1'b1);
    end
  endtask

  // One input dips low after wake: rst_n within the hold count, or wake itself within the ready count.
  task automatic dip(input int index, input bit on_reset);
    int edges;
    int length;
    logic wake_low;
    logic rst_n_low;
    wake_low = on_reset;
    rst_n_low = !on_reset;
    edges = draw_range(SYNC_EDGES, SYNC_EDGES + (on_reset ? HOLD_CYCLES : READY_CYCLES) - 1);
    length = draw(4);
    step = $sformatf("sequence %0d, %s low at %0d edges for %0d edges", index, on_reset ? "rst_n" : "wake",
                     edges, length);
    after_edges(1, draw_phase());
    drive(1'b1, 1'b1);
    if (length == 0) begin
      after_edges(edges - 1, 0.0);
      short_pulse(wake_low, rst_n_low, 1'b1, 1'b1);
    end else begin
      after_edges(edges, draw_phase());
      drive(wake_low, rst_n_low);
      after_edges(length, draw_phase());
      drive(1'b1, 1'b1);
    end
    after_edges(draw_range(1, 2 * READY_CYCLES), draw_phase());
    drive(1'b0, 1'b1);
  endtask

  task automatic clock_stopped(input int index);
    int edges;
    int events;
    bit wake_left_high;
    edges = draw(2 * READY_CYCLES);
    events = draw(4);
    step = $sformatf("sequence %0d, clock stopped after %0d awake edges, pulse count %0d", index, edges,
                     events);
    if (edges > 0) begin
      after_edges(1, draw_phase());
      drive(1'b1, 1'b1);
      after_edges(edges - 1, 0.0);
    end
    stop_clock();
    if (edges > 0) drive(1'b0, 1'b1);

    repeat (events) begin
      #(GUARD + draw(400));
      if (draw(2)) begin
        drive(1'b0, 1'b0);
        #(GUARD + draw(400));
        drive(1'b0, 1'b1);
      end else begin
        drive(1'b1, 1'b1);
        #(GUARD + draw(400));
        drive(1'b0, 1'b1);
      end
    end

    wake_left_high = draw(2);
    if (wake_left_high) begin
      #(GUARD + draw(400));
      drive(1'b1, 1'b1);
    end
    start_clock();
    if (wake_left_high) begin
      after_edges(draw_range(1, 2 * READY_CYCLES), draw_phase());
      drive(1'b0, 1'b1);
    end
  endtask

  task automatic wake_under_reset(input int index);
    int edges;
    step = $sformatf("sequence %0d, wake rises under reset", index);
    after_edges(1, draw_phase());
    drive(1'b0, 1'b0);
    if (draw(2))
      short_pulse(1'b1, 1'b0, 1'b1, 1'b1);
    else begin
      after_edges(draw_range(1, 3), draw_phase());
      drive(1'b1, 1'b0);
      after_edges(draw_range(1, 3), draw_phase());
      drive(1'b1, 1'b1);
    end
    edges = draw_range(1, 2 * READY_CYCLES);
    after_edges(edges, draw_phase());
    drive(1'b0, 1'b1);
  endtask

  // RUN
  initial begin
    #20.0;
    wake = 1'b0;
    rst_n = 1'b0;
    #(SETTLE);
    checking = 1'b1;
    compare("after the first reset");
    #(PERIOD);
    clock_on = 1'b1;
    after_edges(2, draw_phase());
    drive(1'b0, 1'b1);

    for (int index = 0; index < SEQUENCES; index++) begin
      after_edges(draw_range(1, 4), 0.0);
      case (draw(5))
        0: wake_pulse(index);
        1: dip(index, 1'b1);
        2: dip(index, 1'b0);
        3: clock_stopped(index);
        default: wake_under_reset(index);
      endcase
    end
    after_edges(2, 0.0);

    coverage_hole("wake pulse shorter than the hold count", short_pulses);
    coverage_hole("wake pulse longer than the hold count", long_pulses);
    coverage_hole("wake pulse past ready", ready_pulses);
    coverage_hole("wake fall between en and ready", falls_in_count);
    coverage_hole("reset during hold", resets_in_hold);
    coverage_hole("clock stop", clock_stops);
    coverage_hole("wake rise with the clock stopped", wakes_without_clock);
    coverage_hole("release by rst_n with wake high", releases_by_reset);
    $display("coverage: %0d short and %0d long wake pulses, %0d past ready, %0d falls in the count,",
             short_pulses, long_pulses, ready_pulses, falls_in_count);
    $display("coverage: %0d resets in hold, %0d clock stops, %0d wakes without clock, %0d releases by rst_n",
             resets_in_hold, clock_stops, wakes_without_clock, releases_by_reset);
    $display("tb_sequencer: %0d sequences, %0d checks, %0d failures", SEQUENCES, checks, failures);
    $finish;
  end

endmodule
