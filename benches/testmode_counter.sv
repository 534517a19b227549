// ------------------------------------------------------------------------------
// testmode_counter.sv    Controller in vector form for ngspice d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim passes one input and one output vector, so the bench sees the
// controller through this wrapper with the 256-cycle window
module testmode_counter (
  input  logic [3:0]  drive,
  output logic [23:0] sense
);

  logic        test_en;
  logic        done;
  logic [9:0]  period_count;
  logic [11:0] high_count;

  cleduty_counter #(.WINDOW(256)) counter (
    .clk          (drive[3]),
    .rst_n        (drive[2]),
    .start        (drive[1]),
    .pwm          (drive[0]),
    .test_en      (test_en),
    .done         (done),
    .period_count (period_count),
    .high_count   (high_count)
  );

  // registers are passed on once done is high, when the tester reads them, so
  // that the counting does not toggle analog bridges through the window
  assign sense = {test_en, done, done ? {period_count, high_count} : 22'd0};

endmodule
