// Stimulus for the Passo-Sigma model: reset, an optional overload, then a DC input or a tone.

`timescale 1ps / 1fs

module passo_sigma_tb #(
  parameter int MODE = 0,
  parameter real RHO = 1.0,
  parameter real K0 = 1.3,
  parameter real K1 = 2.2,
  parameter real ALPHA = 0.54,
  parameter real SKEW_PS = 0.0,
  parameter real DAC_GAIN = 1.0,
  parameter real OFFSET_MV = 0.0,
  parameter real HIGH_AFTER_MINUS_MV = 30.05 * (-1.0 + 0.6) / RHO,
  parameter real HIGH_AFTER_ZERO_MV = 30.05 * 0.6 / RHO,
  parameter real HIGH_AFTER_PLUS_MV = 30.05 * (1.0 + 0.6) / RHO,
  parameter real LOW_AFTER_MINUS_MV = 30.05 * (-1.0 - 0.6) / RHO,
  parameter real LOW_AFTER_ZERO_MV = -30.05 * 0.6 / RHO,
  parameter real LOW_AFTER_PLUS_MV = 30.05 * (1.0 - 0.6) / RHO,
  parameter real DAC1_MISMATCH = 0.0,
  parameter real DAC2_MISMATCH = 0.0,
  parameter real SKEW_A_PS = 0.0,
  parameter real SKEW_B_PS = 0.0,
  parameter real GAIN1_DB = 45.0,
  parameter real UGF1_MHZ = 380.0,
  parameter real SLEW1_V_PER_NS = 1.0,
  parameter real GAIN2_DB = 45.0,
  parameter real UGF2_MHZ = 380.0,
  parameter real SLEW2_V_PER_NS = 1.0,
  parameter real SWING_V = 0.6,
  parameter real DAC1_UNIT_FC = 623.45,
  parameter real DAC1_RISE_FC = 0.0,
  parameter real DAC1_FALL_FC = 0.0,
  parameter real DAC1_SLOPE_AF_PER_MV = 0.0,
  parameter real NOISE_UV = 0.0,
  parameter real JITTER_PS = 0.0,
  parameter longint unsigned SEED = 64'd1
);

  // The clock and reset follow the transistor benches: first counted edge after eight clocks in
  // reset, rst released a quarter period before it, the tone's phase zero at time zero.
  localparam real PERIOD_PS = 7812.5;
  localparam real FULL_SCALE_V = 0.4;
  localparam real TONE_HZ = 250e3;
  localparam int CLOCKS_IN_RESET = 8;
  localparam int INPUT_STEPS = 16;         // input updates a clock
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real vin = 0.0;
  logic high, low;

  passo_sigma #(
    .MODE(MODE), .HIGH_AFTER_MINUS_MV(HIGH_AFTER_MINUS_MV), .HIGH_AFTER_ZERO_MV(HIGH_AFTER_ZERO_MV),
    .HIGH_AFTER_PLUS_MV(HIGH_AFTER_PLUS_MV), .LOW_AFTER_MINUS_MV(LOW_AFTER_MINUS_MV),
    .LOW_AFTER_ZERO_MV(LOW_AFTER_ZERO_MV), .LOW_AFTER_PLUS_MV(LOW_AFTER_PLUS_MV), .DAC1_MISMATCH(DAC1_MISMATCH),
    .DAC2_MISMATCH(DAC2_MISMATCH), .SKEW_A_PS(SKEW_A_PS), .SKEW_B_PS(SKEW_B_PS),
    .RHO(RHO), .K0(K0), .K1(K1), .ALPHA(ALPHA), .SKEW_PS(SKEW_PS), .DAC_GAIN(DAC_GAIN),
    .OFFSET_MV(OFFSET_MV), .GAIN1_DB(GAIN1_DB), .UGF1_MHZ(UGF1_MHZ), .SLEW1_V_PER_NS(SLEW1_V_PER_NS),
    .GAIN2_DB(GAIN2_DB), .UGF2_MHZ(UGF2_MHZ), .SLEW2_V_PER_NS(SLEW2_V_PER_NS), .SWING_V(SWING_V),
    .DAC1_UNIT_FC(DAC1_UNIT_FC), .DAC1_RISE_FC(DAC1_RISE_FC), .DAC1_FALL_FC(DAC1_FALL_FC),
    .DAC1_SLOPE_AF_PER_MV(DAC1_SLOPE_AF_PER_MV),
    .NOISE_UV(NOISE_UV), .JITTER_PS(JITTER_PS), .SEED(SEED)
  ) dut (
    .clk(clk), .rst(rst), .vin(vin), .high(high), .low(low)
  );

  // RUN SETTINGS
  int clocks = 1024;
  real dc = 0.0;              // of full scale
  real amplitude = 0.0;       // of full scale; a tone when not zero
  real overload = 0.0;        // of full scale, held for overload_clocks after release
  int overload_clocks = 0;
  string bits_name = "bits.txt";
  longint unsigned seed;      // replaces SEED when given
  int bits_file;
  bit overloaded;

  initial begin
    if ($value$plusargs("clocks=%d", clocks)) ;
    if ($value$plusargs("dc=%f", dc)) ;
    if ($value$plusargs("amplitude=%f", amplitude)) ;
    if ($value$plusargs("overload=%f", overload)) ;
    if ($value$plusargs("overload_clocks=%d", overload_clocks)) ;
    if ($value$plusargs("bits=%s", bits_name)) ;
    if ($value$plusargs("seed=%d", seed)) dut.random_state = seed;
    bits_file = $fopen(bits_name, "w");
    if (bits_file == 0) begin
      $display("passo_sigma_tb: cannot write %s", bits_name);
      $finish;
    end
  end

  // CLOCK
  initial begin
    #(PERIOD_PS / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD_PS / 2);
      clk = 1'b0;
      #(PERIOD_PS / 2);
    end
  end

  // INPUT
  initial begin
    real t;
    forever begin
      t = $realtime * 1e-12;
      if (overloaded)
        vin = overload * FULL_SCALE_V;
      else if (amplitude != 0.0)
        vin = amplitude * FULL_SCALE_V * $sin(2.0 * PI * TONE_HZ * t);
      else
        vin = dc * FULL_SCALE_V;
      #(PERIOD_PS / INPUT_STEPS);
    end
  end

  // RESET, RECORD AND OVERLOAD
  initial begin
    real first_edge;
    overloaded = 1'b0;
    first_edge = PERIOD_PS / 2 + CLOCKS_IN_RESET * PERIOD_PS;
    #(first_edge - PERIOD_PS / 4);
    rst = 1'b0;
    overloaded = overload_clocks > 0 && overload != 0.0;
    for (int clock = 0; clock < overload_clocks; clock++) @(posedge clk);
    overloaded = 1'b0;
    dut.clear_peaks();
    for (int clock = 0; clock < clocks; clock++) begin
      @(posedge clk);
      #1;
      // mode 1 records the code dH' + dL, 0 to 2
      $fwrite(bits_file, "%0d", MODE == 0 ? int'(high) : int'(high) + int'(low));
    end
    $fwrite(bits_file, "\n");
    $fclose(bits_file);
    $display("peak_y1_v = %.4f", dut.peak1 * 0.125);
    $display("peak_y2_v = %.4f", dut.peak2 * 0.03005);
    $display("swing_v = %.4f", SWING_V);
    $display("clipped_steps = %0d", dut.clipped);
    $display("clipped_until_clocks = %.3f", dut.last_clip - dut.peaks_since);
    $display("model_clocks = %0d", clocks);
    if (MODE != 0) $display("model_mode = %0d", MODE);
    $finish;
  end

endmodule
