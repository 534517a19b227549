// ------------------------------------------------------------------------------
// controller_tb.sv    Self-checking bench of the test-mode counter
// ------------------------------------------------------------------------------

// The bench counts in picoseconds, so every pwm edge has an exact integer time
// that the reference model shares with the stimulus.
`timescale 1ps/1ps

module controller_tb;

  parameter int WINDOW = 2048;

  localparam int     SETTLE      = 256;
  localparam int     SYNC_STAGES = 2;
  localparam int     START_EDGES = 3;         // clock edges from start to test_en
  localparam longint CLOCK       = 10000;     // ps
  localparam longint CLOCK_PHASE = 5000;      // first rising edge, ps
  localparam int     HOLD_CYCLES = 40;
  localparam int     RUN_CYCLES  = SETTLE + WINDOW;

  // Datasheet pass window for period_count, 3.5 to 7 MHz
  localparam int PERIODS_MIN = (WINDOW == 2048) ? 72  : (WINDOW == 256) ? 8  : -1;
  localparam int PERIODS_MAX = (WINDOW == 2048) ? 143 : (WINDOW == 256) ? 18 : -1;

  localparam int GOOD = 0;                    // a part within limits at zero input
  localparam int BAD  = 1;                    // a part that the pass window must reject
  localparam int NONE = 2;                    // no pass-window verdict (saturation runs)

  // ==============================================================================
  // Device
  // ==============================================================================

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        pwm = 1'b0;
  logic        test_en;
  logic        done;
  logic [9:0]  period_count;
  logic [11:0] high_count;

  cleduty_counter #(.WINDOW(WINDOW)) dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .pwm          (pwm),
    .test_en      (test_en),
    .done         (done),
    .period_count (period_count),
    .high_count   (high_count)
  );

  always #(CLOCK / 2) clk = ~clk;

  // ==============================================================================
  // Bookkeeping
  // ==============================================================================

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL  %0t ps  %s", $time, what);
    end
  endtask

  function automatic longint edge_time(input longint index);
    return CLOCK_PHASE + index * CLOCK;
  endfunction

  // first clock edge strictly after t
  function automatic longint edge_after(input longint t);
    if (t < CLOCK_PHASE) return 0;
    return (t - CLOCK_PHASE) / CLOCK + 1;
  endfunction

  // Icarus 13 mis-evaluates $isunknown inside an if, so X and Z are found
  // through the reduction instead
  function automatic bit known(input logic [23:0] value);
    return (^value) !== 1'bx;
  endfunction

  // Unknown outputs are failures at any clock edge once the first reset is
  // released
  bit watch_unknown = 1'b0;

  always @(posedge clk)
    if (watch_unknown && !known({test_en, done, period_count, high_count}))
      check(1'b0, "unknown output");

  longint test_en_rise = -1;
  longint test_en_fall = -1;
  longint done_rise    = -1;

  always @(posedge test_en) test_en_rise = $time;
  always @(negedge test_en) test_en_fall = $time;
  always @(posedge done)    done_rise    = $time;

  // ==============================================================================
  // pwm stream
  // ==============================================================================

  longint stream_time[$];
  bit     stream_level[$];

  // Square wave from origin, first rising edge at origin + phase. A period of
  // zero holds the level that duty gives (1 above one half).
  task automatic build_stream(input longint origin, input real period, input real duty,
                              input longint phase, input longint stop);
    real rising;
    stream_time.delete();
    stream_level.delete();
    stream_time.push_back(origin);
    stream_level.push_back(1'b0);
    if (period == 0.0) begin
      stream_time.push_back(origin + phase);
      stream_level.push_back(duty > 0.5);
      return;
    end
    rising = origin + phase;
    while (rising + period <= stop) begin
      stream_time.push_back(longint'(rising));
      stream_level.push_back(1'b1);
      stream_time.push_back(longint'(rising + duty * period));
      stream_level.push_back(1'b0);
      rising = rising + period;
    end
  endtask

  task automatic play_stream();
    for (int i = 0; i < stream_time.size(); i++) begin
      #(stream_time[i] - $time);
      pwm = stream_level[i];
    end
  endtask

  // ==============================================================================
  // Reference model
  // ==============================================================================

  // Counts from the stream sampled at the clock edges that the window reads:
  // WINDOW samples from first_sample, and the one before it for the first
  // rising edge. A sample whose instant holds a pwm edge may read either
  // level, as a synchroniser may, so each such sample widens the expected
  // range by one count. Elsewhere the expected count is exact.
  task automatic expect_counts(input longint first_sample,
                               output int periods_min, output int periods_max,
                               output int high_min, output int high_max);
    int     fewest[2];
    int     most[2];
    int     next_fewest[2];
    int     next_most[2];
    bit     valid[2];
    bit     next_valid[2];
    bit     level;
    bit     prior;
    bit     later;
    bit     can[2];
    int     pointer;
    int     ahead;
    int     add;
    longint instant;

    level    = 1'b0;
    pointer  = 0;
    high_min = 0;
    high_max = 0;
    valid    = '{1'b0, 1'b0};

    for (int i = -1; i < WINDOW; i++) begin
      instant = edge_time(first_sample + i);
      while (pointer < stream_time.size() && stream_time[pointer] < instant) begin
        level = stream_level[pointer];
        pointer++;
      end
      prior = level;
      later = level;
      ahead = pointer;
      while (ahead < stream_time.size() && stream_time[ahead] == instant) begin
        later = stream_level[ahead];
        ahead++;
      end
      can[0] = (prior == 1'b0) || (later == 1'b0);
      can[1] = (prior == 1'b1) || (later == 1'b1);

      if (i < 0) begin
        for (int c = 0; c < 2; c++) begin
          valid[c]  = can[c];
          fewest[c] = 0;
          most[c]   = 0;
        end
        continue;
      end

      if (can[1] && !can[0]) high_min++;
      if (can[1]) high_max++;

      // rising edges: fewest and most over every reading of the samples
      for (int c = 0; c < 2; c++) begin
        next_valid[c]  = 1'b0;
        next_fewest[c] = 0;
        next_most[c]   = 0;
        if (!can[c]) continue;
        for (int p = 0; p < 2; p++) begin
          if (!valid[p]) continue;
          add = (p == 0 && c == 1) ? 1 : 0;
          if (!next_valid[c] || fewest[p] + add < next_fewest[c])
            next_fewest[c] = fewest[p] + add;
          if (!next_valid[c] || most[p] + add > next_most[c])
            next_most[c] = most[p] + add;
          next_valid[c] = 1'b1;
        end
      end
      for (int c = 0; c < 2; c++) begin
        valid[c]  = next_valid[c];
        fewest[c] = next_fewest[c];
        most[c]   = next_most[c];
      end
    end

    periods_min = valid[0] ? fewest[0] : fewest[1];
    periods_max = valid[0] ? most[0] : most[1];
    for (int c = 0; c < 2; c++) begin
      if (valid[c] && fewest[c] < periods_min) periods_min = fewest[c];
      if (valid[c] && most[c] > periods_max) periods_max = most[c];
    end

    // registers saturate
    if (periods_min > 1023) periods_min = 1023;
    if (periods_max > 1023) periods_max = 1023;
    if (high_min > 4095) high_min = 4095;
    if (high_max > 4095) high_max = 4095;
  endtask

  // ==============================================================================
  // Datasheet pass window
  // ==============================================================================

  function automatic bit in_pass_window(input int periods, input int high);
    real margin;
    if (periods < PERIODS_MIN || periods > PERIODS_MAX) return 1'b0;
    margin = periods + WINDOW / (4.0 * periods) + 1;
    return (high >= WINDOW / 2.0 - margin) && (high <= WINDOW / 2.0 + margin);
  endfunction

  // ==============================================================================
  // One measurement
  // ==============================================================================

  task automatic pulse_start(input longint at);
    #(at - $time);
    start = 1'b1;
    #(4 * CLOCK);
    start = 1'b0;
  endtask

  task automatic control(input string name, input int part, input bit restarts,
                         input longint start_at);
    longint expected_rise;
    longint first_sample;
    longint deadline;
    int     periods_min;
    int     periods_max;
    int     high_min;
    int     high_max;
    logic [9:0]  periods_held;
    logic [11:0] high_held;

    test_en_rise = -1;
    test_en_fall = -1;
    done_rise    = -1;
    expected_rise = edge_time(edge_after(start_at) + START_EDGES - 1);

    fork
      pulse_start(start_at);
      begin
        #(expected_rise - $time + 1);
        check(test_en_rise == expected_rise,
              $sformatf("%s: test_en rose at %0d ps, expected %0d ps", name, test_en_rise,
                        expected_rise));
        check(period_count === 10'd0 && high_count === 12'd0 && done === 1'b0,
              $sformatf("%s: registers and done not cleared by start", name));
      end
    join

    if (restarts) begin
      pulse_start(expected_rise + 100 * CLOCK + 1234);
      pulse_start(expected_rise + (SETTLE + WINDOW / 2) * CLOCK + 4321);
    end

    deadline = expected_rise + (RUN_CYCLES + 20) * CLOCK;
    while (done !== 1'b1 && $time < deadline) @(posedge clk);
    #1;
    if (done !== 1'b1) begin
      check(1'b0, $sformatf("%s: done never rose", name));
      return;
    end

    // window length and handover
    check(test_en_fall - test_en_rise == RUN_CYCLES * CLOCK,
          $sformatf("%s: test_en high for %0d ps, expected %0d ps", name,
                    test_en_fall - test_en_rise, RUN_CYCLES * CLOCK));
    check(done_rise == test_en_fall && test_en === 1'b0,
          $sformatf("%s: done rose at %0d ps, test_en fell at %0d ps", name, done_rise,
                    test_en_fall));

    // counts against the reference
    first_sample = (test_en_rise - CLOCK_PHASE) / CLOCK + SETTLE + 1 - SYNC_STAGES;
    expect_counts(first_sample, periods_min, periods_max, high_min, high_max);
    check(period_count >= periods_min && period_count <= periods_max,
          $sformatf("%s: period_count %0d, expected %0d to %0d", name, period_count,
                    periods_min, periods_max));
    check(high_count >= high_min && high_count <= high_max,
          $sformatf("%s: high_count %0d, expected %0d to %0d", name, high_count,
                    high_min, high_max));

    // pass window
    if (part == GOOD)
      check(in_pass_window(period_count, high_count),
            $sformatf("%s: a good part falls outside the pass window", name));
    if (part == BAD)
      check(!in_pass_window(period_count, high_count),
            $sformatf("%s: a bad part passes the pass window", name));

    $display("case  %-28s  period_count %4d (%4d to %4d)  high_count %4d (%4d to %4d)  %s",
             name, period_count, periods_min, periods_max, high_count, high_min, high_max,
             (PERIODS_MIN < 0) ? "-"
               : in_pass_window(period_count, high_count) ? "pass" : "reject");

    // registers hold after done
    periods_held = period_count;
    high_held    = high_count;
    #(HOLD_CYCLES * CLOCK);
    check(period_count === periods_held && high_count === high_held && done === 1'b1
          && test_en === 1'b0,
          $sformatf("%s: registers or flags moved after done", name));
  endtask

  // frequency in MHz, 0 for a held level
  task automatic run_case(input string name, input real frequency, input real duty,
                          input longint phase, input int part, input bit restarts = 1'b0);
    longint origin;
    longint start_at;
    longint stop;
    if (part != NONE && PERIODS_MIN < 0)
      $fatal(1, "no datasheet pass window for WINDOW = %0d", WINDOW);
    origin   = edge_time(edge_after($time) + 2);
    start_at = origin + 20 * CLOCK + 3217;
    stop     = start_at + (RUN_CYCLES + HOLD_CYCLES + 20) * CLOCK;
    build_stream(origin, (frequency == 0.0) ? 0.0 : 1e6 / frequency, duty, phase, stop);
    fork
      play_stream();
      control(name, part, restarts, start_at);
    join
  endtask

  // Reset in the middle of a window: every output clears at once, without a
  // clock edge, and the counter stays idle until the next start
  task automatic reset_mid_window();
    longint origin;
    longint start_at;
    longint stop;
    longint reset_at;
    int     moved;

    origin   = edge_time(edge_after($time) + 2);
    start_at = origin + 20 * CLOCK + 3217;
    stop     = start_at + (2 * RUN_CYCLES + 100) * CLOCK;
    build_stream(origin, 1e6 / 5.3, 0.5, 2345, stop);
    fork
      play_stream();
      begin
        pulse_start(start_at);
        reset_at = edge_time(edge_after(start_at) + START_EDGES + SETTLE + WINDOW / 2) + 2300;
        #(reset_at - $time);
        check(test_en === 1'b1 && period_count > 0 && high_count > 0,
              "reset_mid_window: not counting before reset");
        watch_unknown = 1'b0;
        rst_n = 1'b0;
        #1000;
        check(test_en === 1'b0 && done === 1'b0 && period_count === 10'd0
              && high_count === 12'd0,
              "reset_mid_window: outputs not cleared 1 ns after reset");
        #(5 * CLOCK + 777);
        rst_n = 1'b1;
        watch_unknown = 1'b1;
        moved = 0;
        repeat (RUN_CYCLES + 50) begin
          @(posedge clk);
          #1;
          if (test_en !== 1'b0 || done !== 1'b0 || period_count !== 10'd0
              || high_count !== 12'd0)
            moved++;
        end
        check(moved == 0,
              $sformatf("reset_mid_window: outputs moved on %0d idle cycles", moved));
        $display("case  %-28s  outputs cleared and idle", "reset_mid_window");
      end
    join
  endtask

  // ==============================================================================
  // Cases
  // ==============================================================================

  initial begin
    $display("WINDOW = %0d", WINDOW);
    #(3 * CLOCK + 1234);
    rst_n = 1'b1;
    #(5 * CLOCK);
    watch_unknown = 1'b1;

    if ($test$plusargs("saturation")) begin
      run_case("held_high",             0.0,  1.0,   4321, NONE);
      run_case("f50_saturates",         50.0, 0.5,   2500, NONE);
    end else begin
      // exactly 5 MHz, every edge meets the same clock phase: rising 50 ps
      // before a clock edge and falling 50 ps after one reads one count high
      // per period, and the opposite phases one count low
      run_case("f5_offset_high_phase",  5.0,  0.5005, 9950, GOOD);
      run_case("f5_offset_low_phase",   5.0,  0.4995, 50,   GOOD);
      run_case("f3p52_duty_half",       3.52, 0.5,    1717, GOOD);
      run_case("f6p97_duty_half",       6.97, 0.5,    3333, GOOD);
      run_case("f4p3_duty_0p8",         4.3,  0.8,    4444, BAD);
      run_case("f6p1_duty_0p12",        6.1,  0.12,   1111, BAD);
      run_case("f5_edges_on_clock",     5.0,  0.5,    0,    GOOD);
      run_case("f4p9_start_ignored",    4.9,  0.503,  6789, GOOD, 1'b1);
      reset_mid_window();
      run_case("f5p2_after_reset",      5.2,  0.49,   2222, GOOD);
      run_case("held_low",              0.0,  0.0,    1000, BAD);
      run_case("held_high",             0.0,  1.0,    4321, BAD);
      run_case("f50_toggle",            50.0, 0.5,    2500, BAD);
      run_case("f2_slow",               2.0,  0.5,    3030, BAD);
      run_case("f9_fast",               9.0,  0.5,    5050, BAD);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog, in simulated time
  initial begin
    #(40 * (RUN_CYCLES + 200) * CLOCK);
    $fatal(1, "watchdog: the case list did not finish");
  end

endmodule
