`timescale 1ns / 1ps

module tb_sequencer_eq;

  localparam int HOLD_CYCLES  = 30;
  localparam int READY_CYCLES = 50;
  localparam int SYNC_EDGES   = 3;          // wake to en: two synchronizer flops and the order compare
  localparam int SEQUENCES    = 600;
  localparam int unsigned SEED = 32'h7b1d_3c25;
  localparam int SHOWN        = 40;         // failure lines printed
  localparam realtime PERIOD  = 50.0;       // 20 MHz
  localparam realtime HALF    = PERIOD / 2;
  localparam realtime SETTLE  = 3.0;        // check delay after an edge or an input change
  localparam realtime GUARD   = 4.0;        // least gap between an input edge and a clock edge
  localparam int PHASE_STEPS  = 35;         // 0.5 ns steps from GUARD to HALF - GUARD
  localparam int OUTPUTS      = 9;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic wake;
  logic order;
  wire en1, en2, hold, ready, pin1, dump1, load1, pin2, dump2;

  sequencer_eq dut (.clk, .rst_n, .wake, .order, .en1, .en2, .hold, .ready, .pin1, .dump1, .load1, .pin2,
                    .dump2);

  wire [OUTPUTS-1:0] outputs = {en1, en2, hold, ready, pin1, dump1, load1, pin2, dump2};
  string names[OUTPUTS] = '{"dump2", "pin2", "load1", "dump1", "pin1", "ready", "hold", "en2", "en1"};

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
  // order reaches the model two rising edges late, and the mode follows it while en is low. A
  // rising edge that finds the two apart restarts the count, and en rises SYNC_EDGES edges after
  // wake, or on the first edge after a restart that finds them equal again.
  logic order_first = 1'b0;                 // order at the last rising edge
  logic order_second = 1'b0;                // order at the one before
  logic model_mode = 1'b0;
  int wake_edges = 0;                       // rising edges since wake and rst_n were both last high
  int run_edges = 0;                        // rising edges since en rose, 0 while en is low
  int restarts = 0;                         // counts cut short by an order difference
  int ready_in_mode[2] = '{0, 0};           // ready rises in each order

  always @(posedge clk)
    if (rst_n === 1'b1) begin : model_edge
      logic differ;
      logic en_before;
      differ = order_second !== model_mode;
      en_before = run_edges > 0;
      if (wake === 1'b1) begin
        if (differ) begin
          if (run_edges > 0) restarts++;
          run_edges = 0;
        end else if (run_edges > 0 || wake_edges >= SYNC_EDGES - 1) begin
          if (run_edges == READY_CYCLES) ready_in_mode[model_mode]++;
          if (run_edges <= READY_CYCLES) run_edges++;
        end
        if (wake_edges < SYNC_EDGES) wake_edges++;
      end
      if (!en_before) model_mode = order_second;
      order_second = order_first;
      order_first = order;
    end

  always @(wake or rst_n) begin
    if (wake !== 1'b1 || rst_n !== 1'b1) begin
      wake_edges = 0;
      run_edges = 0;
    end
    if (rst_n !== 1'b1) begin
      order_first = 1'b0;
      order_second = 1'b0;
      model_mode = 1'b0;
    end
  end

  function automatic logic [OUTPUTS-1:0] expected();
    logic model_en, model_hold, model_ready, model_pin1, model_load1, model_pin2;
    model_en = run_edges >= 1;
    model_hold = run_edges < 1 + HOLD_CYCLES;
    model_ready = run_edges >= 1 + READY_CYCLES;
    model_pin1 = !model_mode && !model_hold;
    model_load1 = model_en && model_mode;
    model_pin2 = model_mode && !model_hold;
    return {model_en, model_en && model_mode, model_hold, model_ready, model_pin1,
            !(model_pin1 || model_load1), model_load1, model_pin2, !model_pin2};
  endfunction

  // CHECKS
  bit checking = 1'b0;
  int checks = 0;
  int failures = 0;
  int shown = 0;
  string step = "reset";

  function automatic void fail(input string message);
    failures++;
    shown++;
    if (shown <= SHOWN)
      $display("%s", message);
  endfunction

  // Every change of an output between two checks is counted; more than one is a glitch.
  int changes[OUTPUTS];

  for (genvar index = 0; index < OUTPUTS; index++) begin : monitors
    always @(outputs[index])
      if (checking) changes[index]++;
  end

  task automatic compare(input string moment);
    logic [OUTPUTS-1:0] wanted;
    wanted = expected();
    checks++;
    if (outputs !== wanted)
      fail($sformatf("MISMATCH %0.1f ns %s, %s: en1 en2 hold ready pin1 dump1 load1 pin2 dump2 %b, model %b",
                     $realtime, moment, step, outputs, wanted));
    for (int index = 0; index < OUTPUTS; index++) begin
      if (changes[index] > 1)
        fail($sformatf("GLITCH %0.1f ns %s, %s: %s changed %0d times", $realtime, moment, step,
                       names[index], changes[index]));
      changes[index] = 0;
    end
  endtask

  always @(clk)
    if (checking) begin
      #(SETTLE);
      compare(clk ? "after a rising edge" : "after a falling edge");
    end

  // COVERAGE
  int wakes_in_order[2] = '{0, 0};          // wake rose with order low, high
  int changes_in_sync = 0;                  // order changed with wake high and en low
  int changes_in_hold = 0;                  // order changed with en high and hold high
  int changes_in_count = 0;                 // order changed after hold release, before ready
  int changes_after_ready = 0;              // order changed with ready high
  int changes_asleep = 0;                   // order changed with wake low and the clock running
  int changes_clock_stopped = 0;            // order changed with the clock stopped
  int pulses_sampled = 0;                   // short order pulse across a rising edge
  int pulses_between = 0;                   // short order pulse between two rising edges
  int releases_in_order_high = 0;           // rst_n rose with wake and order high

  task automatic record(input logic wake_level, input logic rst_n_level, input logic order_level);
    logic [OUTPUTS-1:0] model;
    model = expected();
    if (wake !== 1'b1 && wake_level === 1'b1 && rst_n === 1'b1) wakes_in_order[order_level]++;
    if (order !== order_level && rst_n === 1'b1) begin
      if (!clock_on) changes_clock_stopped++;
      else if (wake !== 1'b1) changes_asleep++;
      else if (!model[8]) changes_in_sync++;
      else if (model[6]) changes_in_hold++;
      else if (!model[5]) changes_in_count++;
      else changes_after_ready++;
    end
    if (rst_n === 1'b0 && rst_n_level === 1'b1 && wake === 1'b1 && wake_level === 1'b1 && order_level === 1'b1)
      releases_in_order_high++;
  endtask

  task automatic coverage_hole(input string name, input int count);
    if (count == 0) begin
      failures++;
      $display("COVERAGE never reached: %s", name);
    end
  endtask

  // STIMULUS STEPS
  task automatic drive(input logic wake_level, input logic rst_n_level, input logic order_level);
    record(wake_level, rst_n_level, order_level);
    wake = wake_level;
    rst_n = rst_n_level;
    order = order_level;
    #(SETTLE);
    compare("after an input change");
  endtask

  task automatic set_wake(input logic level);
    drive(level, rst_n, order);
  endtask

  task automatic set_order(input logic level);
    drive(wake, rst_n, level);
  endtask

  // Waits for the count-th rising edge from now, then phase more.
  task automatic after_edges(input int count, input realtime phase);
    repeat (count) @(posedge clk);
    #(phase);
  endtask

  task automatic stop_clock();
    after_edges(1, draw_phase());
    clock_on = 1'b0;
    #(PERIOD);
  endtask

  task automatic start_clock();
    #(GUARD + draw(200));
    clock_on = 1'b1;
  endtask

  // Stays awake past the longest restart, then checks ready without the model.
  task automatic finish_awake(input int index);
    after_edges(SYNC_EDGES + 2 + READY_CYCLES + draw(20), draw_phase());
    if (ready !== 1'b1)
      fail($sformatf("STUCK %0.1f ns, sequence %0d: ready %b long after the last input change", $realtime,
                     index, ready));
    set_wake(1'b0);
  endtask

  // An edge count after wake that lands in the synchronizer, in hold, in the count or after ready.
  function automatic int draw_edges();
    case (draw(4))
      0: return draw_range(1, SYNC_EDGES - 1);
      1: return draw_range(SYNC_EDGES, SYNC_EDGES + HOLD_CYCLES - 1);
      2: return draw_range(SYNC_EDGES + HOLD_CYCLES, SYNC_EDGES + READY_CYCLES - 1);
      default: return draw_range(SYNC_EDGES + READY_CYCLES, SYNC_EDGES + READY_CYCLES + 20);
    endcase
  endfunction

  // SEQUENCES
  // order is set some edges before wake, sometimes in the same cycle.
  task automatic wake_in_order(input int index);
    int lead;
    logic level;
    level = draw(2);
    lead = draw(4);
    step = $sformatf("sequence %0d, wake in order %b set %0d edges before", index, level, lead);
    after_edges(1, draw_phase());
    if (lead == 0)
      drive(1'b1, rst_n, level);
    else begin
      set_order(level);
      after_edges(lead, draw_phase());
      set_wake(1'b1);
    end
    if (draw(3) == 0) begin
      after_edges(draw_edges(), draw_phase());
      set_wake(1'b0);
    end else
      finish_awake(index);
  endtask

  // order changes once or a few times while awake, at edges drawn across the whole count.
  task automatic change_awake(input int index);
    int changes_left;
    changes_left = draw_range(1, 3);
    step = $sformatf("sequence %0d, %0d order changes while awake", index, changes_left);
    after_edges(1, draw_phase());
    set_wake(1'b1);
    repeat (changes_left) begin
      after_edges(draw_edges(), draw_phase());
      set_order(!order);
    end
    finish_awake(index);
  endtask

  // A pulse shorter than a cycle: within one half-cycle, so no rising edge sees it, or from the
  // low half into the next high half, so one rising edge samples it.
  task automatic short_pulse(input int index);
    realtime first, second;
    bit across;
    string where;
    across = draw(2);
    if (across) where = "across a rising edge";
    else where = "between rising edges";
    step = $sformatf("sequence %0d, order pulse %s", index, where);
    after_edges(1, draw_phase());
    set_wake(1'b1);
    after_edges(draw_edges(), 0.0);
    if (across) begin
      first = draw_phase_low();
      second = PERIOD + draw_phase_high();
      pulses_sampled++;
    end else begin
      first = GUARD + 0.5 * draw(int'(2 * (HALF - 2 * GUARD - SETTLE)) + 1);
      second = first + SETTLE + 0.5 * draw(int'(2 * (HALF - GUARD - SETTLE - first)) + 1);
      if (draw(2)) begin
        first += HALF;
        second += HALF;
      end
      pulses_between++;
    end
    #(first);
    set_order(!order);
    #(second - first - SETTLE);
    set_order(!order);
    finish_awake(index);
  endtask

  // order changes with the clock stopped, and wake rises with it stopped or after it restarts.
  task automatic clock_stopped(input int index);
    bit wake_first;
    string when;
    wake_first = draw(2);
    if (wake_first) when = "before";
    else when = "after";
    step = $sformatf("sequence %0d, order changed with the clock stopped, wake %s the restart", index, when);
    stop_clock();
    repeat (draw_range(1, 3)) begin
      #(GUARD + draw(400));
      set_order(!order);
    end
    if (wake_first) begin
      #(GUARD + draw(400));
      set_wake(1'b1);
      start_clock();
    end else begin
      start_clock();
      after_edges(draw_range(1, 3), draw_phase());
      set_wake(1'b1);
    end
    if (draw(2)) begin
      after_edges(draw_edges(), draw_phase());
      set_order(!order);
    end
    finish_awake(index);
  endtask

  // rst_n rises with wake high, the order set under reset.
  task automatic release_awake(input int index);
    logic level;
    level = draw(2);
    step = $sformatf("sequence %0d, released by rst_n in order %b", index, level);
    after_edges(1, draw_phase());
    drive(wake, 1'b0, order);
    after_edges(draw_range(1, 3), draw_phase());
    drive(1'b1, 1'b0, level);
    after_edges(draw_range(1, 3), draw_phase());
    drive(1'b1, 1'b1, level);
    finish_awake(index);
  endtask

  // wake or rst_n dips while a restart runs, after an order change.
  task automatic dip_in_restart(input int index);
    bit on_reset;
    string input_name;
    on_reset = draw(2);
    if (on_reset) input_name = "rst_n";
    else input_name = "wake";
    step = $sformatf("sequence %0d, %s low after an order change", index, input_name);
    after_edges(1, draw_phase());
    set_wake(1'b1);
    after_edges(draw_edges(), draw_phase());
    set_order(!order);
    after_edges(draw_range(1, SYNC_EDGES + 2), draw_phase());
    if (on_reset) drive(1'b1, 1'b0, order);
    else set_wake(1'b0);
    after_edges(draw_range(1, 3), draw_phase());
    drive(1'b1, 1'b1, order);
    finish_awake(index);
  endtask

  // RUN
  initial begin
    #20.0;
    wake = 1'b0;
    rst_n = 1'b0;
    order = 1'b0;
    #(SETTLE);
    checking = 1'b1;
    for (int index = 0; index < OUTPUTS; index++) changes[index] = 0;
    compare("after the first reset");
    #(PERIOD);
    clock_on = 1'b1;
    after_edges(2, draw_phase());
    drive(1'b0, 1'b1, 1'b0);

    for (int index = 0; index < SEQUENCES; index++) begin
      after_edges(draw_range(1, 4), 0.0);
      case (draw(7))
        0: wake_in_order(index);
        1, 2: change_awake(index);
        3: short_pulse(index);
        4: clock_stopped(index);
        5: release_awake(index);
        default: dip_in_restart(index);
      endcase
      if (draw(4) == 0) begin
        after_edges(draw_range(1, 5), draw_phase());
        set_order(!order);
      end
    end
    after_edges(2, 0.0);

    coverage_hole("wake in order low", wakes_in_order[0]);
    coverage_hole("wake in order high", wakes_in_order[1]);
    coverage_hole("ready in order low", ready_in_mode[0]);
    coverage_hole("ready in order high", ready_in_mode[1]);
    coverage_hole("order change in the synchronizer", changes_in_sync);
    coverage_hole("order change during hold", changes_in_hold);
    coverage_hole("order change between hold release and ready", changes_in_count);
    coverage_hole("order change after ready", changes_after_ready);
    coverage_hole("order change asleep", changes_asleep);
    coverage_hole("order change with the clock stopped", changes_clock_stopped);
    coverage_hole("short order pulse across a rising edge", pulses_sampled);
    coverage_hole("short order pulse between rising edges", pulses_between);
    coverage_hole("release by rst_n in order high", releases_in_order_high);
    coverage_hole("restart of the count", restarts);
    $display("coverage: wakes in order low and high %0d and %0d, ready in order low and high %0d and %0d,",
             wakes_in_order[0], wakes_in_order[1], ready_in_mode[0], ready_in_mode[1]);
    $display("coverage: order changes %0d in the synchronizer, %0d in hold, %0d in the count, %0d after ready,",
             changes_in_sync, changes_in_hold, changes_in_count, changes_after_ready);
    $display("coverage: %0d asleep, %0d with the clock stopped, short pulses %0d across an edge and %0d between,",
             changes_asleep, changes_clock_stopped, pulses_sampled, pulses_between);
    $display("coverage: %0d releases by rst_n in order high, %0d restarts", releases_in_order_high, restarts);
    $display("tb_sequencer_eq: %0d sequences, %0d checks, %0d failures", SEQUENCES, checks, failures);
    $finish;
  end

endmodule
