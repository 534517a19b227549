// ------------------------------------------------------------------------------
// cleduty_counter.sv    Test-mode period and high-time counter
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module cleduty_counter #(parameter int WINDOW = 2048) (
  input  logic        clk,          // 100 MHz test clock
  input  logic        rst_n,        // asynchronous, active low
  input  logic        start,
  input  logic        pwm,          // asynchronous to clk
  output logic        test_en,
  output logic        done,
  output logic [9:0]  period_count,
  output logic [11:0] high_count
);

  localparam int SETTLE = 256;
  localparam int LENGTH = (WINDOW > SETTLE) ? WINDOW : SETTLE;
  localparam int WIDTH  = $clog2(LENGTH);

  // ==============================================================================
  // Reset release
  // ==============================================================================

  // Reset is asserted at once and released on the clock two edges later, so
  // every register leaves reset on the same edge.
  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // ==============================================================================
  // Synchronisers
  // ==============================================================================

  logic [1:0] pwm_sync;
  logic [1:0] start_sync;
  logic       pwm_last;
  logic       start_last;
  logic       pwm_rise;
  logic       start_rise;

  // The start chain resets high, so a start held through reset is not taken
  // as a rising edge when reset is released.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pwm_sync   <= 2'b00;
      pwm_last   <= 1'b0;
      start_sync <= 2'b11;
      start_last <= 1'b1;
    end else begin
      pwm_sync   <= {pwm_sync[0], pwm};
      pwm_last   <= pwm_sync[1];
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
    end

  assign pwm_rise   = pwm_sync[1] & ~pwm_last;
  assign start_rise = start_sync[1] & ~start_last;

  // ==============================================================================
  // Sequence and counters
  // ==============================================================================

  // test_en and done come straight from flops, because test_en drives the
  // analog test switch and must not glitch. A start while settling or
  // counting is ignored.
  logic             counting;
  logic [WIDTH-1:0] cycles;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_en      <= 1'b0;
      counting     <= 1'b0;
      done         <= 1'b0;
      cycles       <= '0;
      period_count <= '0;
      high_count   <= '0;
    end else if (!test_en) begin
      if (start_rise) begin
        test_en      <= 1'b1;
        done         <= 1'b0;
        cycles       <= '0;
        period_count <= '0;
        high_count   <= '0;
      end
    end else if (!counting) begin
      if (cycles == SETTLE - 1) begin
        counting <= 1'b1;
        cycles   <= '0;
      end else begin
        cycles <= cycles + 1'b1;
      end
    end else begin
      if (pwm_rise && period_count != '1)
        period_count <= period_count + 1'b1;
      if (pwm_sync[1] && high_count != '1)
        high_count <= high_count + 1'b1;

      if (cycles == WINDOW - 1) begin
        test_en  <= 1'b0;
        counting <= 1'b0;
        done     <= 1'b1;
      end else begin
        cycles <= cycles + 1'b1;
      end
    end

endmodule
