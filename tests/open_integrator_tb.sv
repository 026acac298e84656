// Open first integrator of the model: the clock stands still after release, so the DAC holds -1.

`timescale 1ps / 1fs

module open_integrator_tb #(
  parameter real RHO = 1.0,
  parameter real GAIN1_DB = 30.0,
  parameter real OFFSET_FS = 0.02,         // input past the held DAC level, of full scale
  parameter int CLOCKS = 2000
);

  localparam real PERIOD_PS = 7812.5;
  localparam real FULL_SCALE_V = 0.4;
  localparam int INPUT_STEPS = 16;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real vin = 0.0;
  logic high, low;

  passo_sigma #(.RHO(RHO), .GAIN1_DB(GAIN1_DB)) dut (.clk(clk), .rst(rst), .vin(vin), .high(high), .low(low));

  // The model integrates up to each input change, so the input moves by a femtovolt every
  // sixteenth of a clock to carry time forward without a clock edge.
  initial begin
    #(PERIOD_PS);
    rst = 1'b0;
    for (int step = 0; step < CLOCKS * INPUT_STEPS; step++) begin
      vin = (OFFSET_FS - 1.0) * FULL_SCALE_V + (step % 2) * 1e-15;
      #(PERIOD_PS / INPUT_STEPS);
    end
    $display("y1_v = %.6e", dut.y1 * 0.125);
    $display("input_v = %.6e", OFFSET_FS * FULL_SCALE_V);
    $finish;
  end

endmodule
