// ------------------------------------------------------------------------------
// controller_reset_tb.sv    Reset of the test-mode counter from unknown states
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module controller_reset_tb;

  parameter int WINDOW = 2048;
  parameter int TRIALS = 60;
  parameter int SEED   = 1;

  localparam longint CLOCK      = 10000;      // ps
  localparam int     RUN_CYCLES = 256 + WINDOW;

  // ==============================================================================
  // Device
  // ==============================================================================

  logic        clk = 1'b0;
  logic        running = 1'b0;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic        pwm = 1'bx;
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

  always begin
    #(CLOCK / 2);
    if (running) clk = ~clk;
  end

  // ==============================================================================
  // Observation
  // ==============================================================================

  int seed            = SEED;
  int checks          = 0;
  int unknown_outputs = 0;
  int failures        = 0;
  int phases[4]       = '{0, 0, 0, 0};   // idle, running, done, unknown

  // Unknown bits are the figure; a known output off its reset value is a
  // failure of its own
  task automatic observe(input string when);
    logic [23:0] value;
    int          unknown;
    value   = {test_en, done, period_count, high_count};
    unknown = 0;
    for (int i = 0; i < 24; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown++;
    checks += 24;
    unknown_outputs += unknown;
    if (unknown > 0)
      $display("UNKNOWN  %0t ps  %s: %0d output bits unknown (%b)", $time, when, unknown,
               value);
    else if (value !== 24'd0) begin
      failures++;
      $display("FAIL  %0t ps  %s: outputs %b, expected all low", $time, when, value);
    end
  endtask

  function automatic longint random_below(input longint limit);
    return $urandom(seed) % limit;
  endfunction

  // ==============================================================================
  // Reset with unknown inputs
  // ==============================================================================

  task automatic apply_reset(input string name, input bit clock_during_reset);
    // state reached, tallied before the inputs go unknown (Icarus 13
    // mis-evaluates $isunknown inside an if, hence the reduction)
    if ((^{test_en, done, period_count, high_count}) === 1'bx) phases[3]++;
    else if (done) phases[2]++;
    else if (test_en) phases[1]++;
    else phases[0]++;
    start = 1'bx;
    pwm   = 1'bx;
    #(random_below(3 * CLOCK) + 1);
    rst_n = 1'b0;
    #1000;
    observe({name, ": 1 ns into reset"});

    running = clock_during_reset;
    repeat (3) begin
      #CLOCK;
      observe({name, ": during reset"});
    end

    running = 1'b1;
    #(random_below(CLOCK) + 1);
    rst_n = 1'b1;
    start = 1'b0;
    pwm   = random_below(2);
    #1;
    observe({name, ": at release"});
    repeat (5) begin
      @(posedge clk);
      #1;
      observe({name, ": after release"});
    end
  endtask

  // Known random inputs for a random time, so that the counter rests in any of
  // its phases (idle, settling, counting, done) when reset comes
  task automatic wander();
    longint cycles;
    longint start_at;
    cycles   = random_below(2 * RUN_CYCLES);
    start_at = (random_below(4) == 0) ? -1 : random_below(40);
    start    = 1'b0;
    pwm      = 1'b0;
    for (longint i = 0; i < cycles; i++) begin
      #(random_below(CLOCK - 2) + 1);
      if (i == start_at) start = 1'b1;
      if (i == start_at + 4) start = 1'b0;
      if (random_below(8) == 0) pwm = ~pwm;
      @(posedge clk);
    end
  endtask

  // ==============================================================================
  // Trials
  // ==============================================================================

  initial begin
    $display("WINDOW = %0d", WINDOW);

    // power-up: every register unknown, clock stopped, inputs unknown
    #3333;
    apply_reset("power_up", 1'b0);

    for (int trial = 0; trial < TRIALS; trial++) begin
      wander();
      apply_reset($sformatf("trial %0d", trial), random_below(2));
    end

    $display("states before the unknown inputs: idle %0d, running %0d, done %0d, unknown %0d",
             phases[0], phases[1], phases[2], phases[3]);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog, in simulated time
  initial begin
    #((TRIALS + 1) * (2 * RUN_CYCLES + 20) * CLOCK);
    $fatal(1, "watchdog: the trials did not finish");
  end

endmodule
