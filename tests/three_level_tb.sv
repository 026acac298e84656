// Three-level model clock by clock: raw decisions, corrected pair, elements and toggle, across a second reset.

`timescale 1ps / 1fs

module three_level_tb #(
  parameter real RHO = 1.0,
  parameter real HIGH_AFTER_MINUS_MV = 30.05 * (-1.0 + 0.6) / RHO,
  parameter real HIGH_AFTER_ZERO_MV = 30.05 * 0.6 / RHO,
  parameter real HIGH_AFTER_PLUS_MV = 30.05 * (1.0 + 0.6) / RHO,
  parameter real LOW_AFTER_MINUS_MV = 30.05 * (-1.0 - 0.6) / RHO,
  parameter real LOW_AFTER_ZERO_MV = -30.05 * 0.6 / RHO,
  parameter real LOW_AFTER_PLUS_MV = 30.05 * (1.0 - 0.6) / RHO,
  parameter real AMPLITUDE = 0.5,          // of full scale
  parameter int CLOCKS = 4096,
  parameter int RESET_AT = 2001            // clock of the second reset, held for four clocks
);

  localparam real PERIOD_PS = 7812.5;
  localparam real FULL_SCALE_V = 0.4;
  localparam real TONE_HZ = 250e3;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real vin = 0.0;
  logic high, low;

  passo_sigma #(
    .MODE(1), .RHO(RHO), .HIGH_AFTER_MINUS_MV(HIGH_AFTER_MINUS_MV), .HIGH_AFTER_ZERO_MV(HIGH_AFTER_ZERO_MV),
    .HIGH_AFTER_PLUS_MV(HIGH_AFTER_PLUS_MV), .LOW_AFTER_MINUS_MV(LOW_AFTER_MINUS_MV),
    .LOW_AFTER_ZERO_MV(LOW_AFTER_ZERO_MV), .LOW_AFTER_PLUS_MV(LOW_AFTER_PLUS_MV)
  ) dut (.clk(clk), .rst(rst), .vin(vin), .high(high), .low(low));

  initial begin
    #(PERIOD_PS / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD_PS / 2);
      clk = 1'b0;
      #(PERIOD_PS / 2);
    end
  end

  initial begin
    forever begin
      vin = AMPLITUDE * FULL_SCALE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-12);
      #(PERIOD_PS / 16);
    end
  end

  // One line a clock after the edge: reset, dH, dL, dH', dL, eA, eB and the toggle after the code.
  initial begin
    #(PERIOD_PS / 4 + 8 * PERIOD_PS);
    rst = 1'b0;
    for (int clock = 0; clock < CLOCKS; clock++) begin
      if (clock == RESET_AT) rst = 1'b1;
      if (clock == RESET_AT + 4) rst = 1'b0;
      @(posedge clk);
      #1;
      $display("clock %0d %0d %0d %0d %0d %0d %0d %0d %0d", clock, rst, dut.raw_high, dut.raw_low, high, low,
               dut.next_a > 0.0, dut.next_b > 0.0, dut.toggle);
    end
    $finish;
  end

endmodule
