// Real-number model of the Passo-Sigma loop: two RC integrators, comparator with direct path, NRZ DACs.

`timescale 1ps / 1fs

module passo_sigma #(
  // loop coefficients and timing, in loop units and clock periods
  parameter real RHO = 1.0,                // RC of the corner over nominal, both integrators
  parameter real K0 = 1.3,                 // direct path at the corner, from the threshold shift
  parameter real K1 = 2.2,                 // DAC2 over DAC1 in loop units
  parameter real ALPHA = 0.54,             // DAC edge after the deciding clock edge, over T
  parameter real SKEW_PS = 0.0,            // extra delay of a rising d against a falling one
  parameter real DAC_GAIN = 1.0,           // I_DAC1 (R1 + 50 Ohm) over full scale
  parameter real OFFSET_MV = 0.0,          // comparator input offset at v2

  // OTAs in place
  parameter real GAIN1_DB = 45.0,
  parameter real UGF1_MHZ = 380.0,
  parameter real SLEW1_V_PER_NS = 1.0,
  parameter real GAIN2_DB = 45.0,
  parameter real UGF2_MHZ = 380.0,
  parameter real SLEW2_V_PER_NS = 1.0,
  parameter real SWING_V = 0.6,            // differential output where an OTA clips

  // noise and jitter, zero for a quiet run
  parameter real NOISE_UV = 0.0,           // first integrator, rms over 1 MHz, a .noise estimate
  parameter real JITTER_PS = 0.0,          // rms, on every DAC edge
  parameter longint unsigned SEED = 64'd1
) (
  input  logic clk,
  input  logic rst,
  input  real  vin,                        // differential, volts
  output logic bitstream
);

  // SCALES
  // One loop unit is full scale at the input, 0.125 V at v1 (FS T / R1 C1) and 30.05 mV at v2
  // (I1 T^2 / C1 R2 C2), the unit in which k0 and the comparator offset are measured.
  localparam real PERIOD_NS = 7.8125;
  localparam real FULL_SCALE_V = 0.4;
  localparam real V1_UNIT = 0.125;
  localparam real V2_UNIT = 0.03005;
  localparam real OVERSAMPLING = 64.0;
  localparam real PI = 3.14159265358979;
  localparam int STEPS_PER_CLOCK = 128;

  // An RC integrator on an OTA of gain A leaks T / (A R C) a clock, and T / (R C) is the ratio of
  // its output unit to its input unit at nominal RC.
  localparam real LEAK1 = (V1_UNIT / FULL_SCALE_V) / (10.0 ** (GAIN1_DB / 20.0) * RHO);
  localparam real LEAK2 = (V2_UNIT / V1_UNIT) / (10.0 ** (GAIN2_DB / 20.0) * RHO);
  localparam real POLE1 = 2.0 * PI * UGF1_MHZ * 1e-3 * PERIOD_NS;     // radians a clock
  localparam real POLE2 = 2.0 * PI * UGF2_MHZ * 1e-3 * PERIOD_NS;
  localparam real SLEW1 = SLEW1_V_PER_NS * PERIOD_NS / V1_UNIT;        // loop units a clock
  localparam real SLEW2 = SLEW2_V_PER_NS * PERIOD_NS / V2_UNIT;
  localparam real LIMIT1 = SWING_V / V1_UNIT;
  localparam real LIMIT2 = SWING_V / V2_UNIT;
  localparam real OFFSET = OFFSET_MV * 1e-3 / V2_UNIT;
  localparam real NOISE_SIGMA = NOISE_UV * 1e-6 / FULL_SCALE_V * $sqrt(OVERSAMPLING);
  localparam real JITTER_SIGMA = JITTER_PS * 1e-3 / PERIOD_NS;

  // STATE
  real x1, y1, x2, y2;      // ideal integrator and OTA output, loop units
  real u;                   // input held since its last change
  real noise;               // input-referred noise, held for a clock
  real dac;                 // DAC level, -1, 0 in reset, +1
  real next_dac;
  real edge_time;           // time of the pending DAC edge, clocks
  bit  edge_pending;
  real now_time;            // model time, clocks
  real direct;              // retimed decision on the direct path
  real peak1, peak2;        // largest |y1|, |y2| since the last clear_peaks
  int  clipped;              // steps with an OTA at its swing since then
  real peaks_since, last_clip;  // clocks
  longint unsigned random_state = SEED;

  // RANDOM NUMBERS
  // xorshift64* and Box-Muller, so both simulators draw the same sequence from SEED.
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  function automatic real clip(input real value, input real limit);
    return value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  // LOOP EQUATIONS
  // Time in clocks. With the DAC level constant over a step:
  //   x1' = (u + n - g d) / rho - l1 x1               y1' = w1 (x1 - y1), |y1'| <= S1
  //   x2' = (y1 - k1 g d) / rho - l2 x2               y2' = w2 (x2 - y2), |y2'| <= S2
  // with l1 = (V1 unit / FS) / (A1 rho) and l2 = (V2 unit / V1 unit) / (A2 rho).
  // Heun's method, at most 1/128 of a clock a step. An OTA at its swing stops its capacitor
  // charging, so the integrator state is held at the same limit as the output.
  task automatic derivatives(input real a1, b1, a2, b2, output real da1, db1, da2, db2);
    da1 = (u + noise - DAC_GAIN * dac) / RHO - LEAK1 * a1;
    db1 = clip(POLE1 * (a1 - b1), SLEW1);
    da2 = (b1 - K1 * DAC_GAIN * dac) / RHO - LEAK2 * a2;
    db2 = clip(POLE2 * (a2 - b2), SLEW2);
  endtask

  task automatic integrate(input real step);
    real d1a, d1b, d2a, d2b, e1a, e1b, e2a, e2b;
    derivatives(x1, y1, x2, y2, d1a, d1b, d2a, d2b);
    derivatives(x1 + step * d1a, y1 + step * d1b, x2 + step * d2a, y2 + step * d2b, e1a, e1b, e2a, e2b);
    x1 = x1 + step * (d1a + e1a) / 2.0;
    y1 = y1 + step * (d1b + e1b) / 2.0;
    x2 = x2 + step * (d2a + e2a) / 2.0;
    y2 = y2 + step * (d2b + e2b) / 2.0;
    if (y1 > LIMIT1 || y1 < -LIMIT1 || y2 > LIMIT2 || y2 < -LIMIT2) begin
      clipped++;
      last_clip = now_time + step;
    end
    x1 = clip(x1, LIMIT1);
    y1 = clip(y1, LIMIT1);
    x2 = clip(x2, LIMIT2);
    y2 = clip(y2, LIMIT2);
    if (y1 > peak1) peak1 = y1;
    if (-y1 > peak1) peak1 = -y1;
    if (y2 > peak2) peak2 = y2;
    if (-y2 > peak2) peak2 = -y2;
  endtask

  // Steps end on the pending DAC edge, so the edge falls exactly where it is due.
  task automatic advance(input real target);
    real stop;
    while (now_time < target) begin
      stop = now_time + 1.0 / STEPS_PER_CLOCK;
      if (stop > target) stop = target;
      if (edge_pending && edge_time < stop) stop = edge_time > now_time ? edge_time : now_time;
      if (rst) begin
        x1 = 0.0; y1 = 0.0; x2 = 0.0; y2 = 0.0;
      end else if (stop > now_time) begin
        integrate(stop - now_time);
      end
      now_time = stop;
      if (edge_pending && edge_time <= now_time) begin
        dac = next_dac;
        edge_pending = 0;
      end
    end
  endtask

  function automatic real clocks_now();
    return $realtime / (PERIOD_NS * 1000.0);
  endfunction

  task automatic clear_peaks();
    peak1 = 0.0;
    peak2 = 0.0;
    clipped = 0;
    peaks_since = now_time;
    last_clip = now_time;
  endtask

  initial begin
    x1 = 0.0; y1 = 0.0; x2 = 0.0; y2 = 0.0;
    u = 0.0; noise = 0.0; dac = 0.0; direct = 0.0;
    edge_pending = 0;
    now_time = 0.0;
    clear_peaks();
    bitstream = 1'b0;
  end

  // INPUT
  always @(vin) begin
    advance(clocks_now());
    u = vin / FULL_SCALE_V;
  end

  // RESET
  // While rst is high both DACs are balanced and the latch is cleared. At release the
  // retiming latch, transparent while clk is low, passes the cleared decision (-1).
  always @(rst) begin
    advance(clocks_now());
    edge_pending = 0;
    bitstream = 1'b0;
    direct = rst ? 0.0 : -1.0;
    dac = rst ? 0.0 : -1.0;
  end

  // COMPARATOR AND DACS
  always @(posedge clk) begin
    real jitter;
    advance(clocks_now());
    noise = NOISE_SIGMA * gaussian();
    jitter = JITTER_SIGMA * gaussian();
    if (!rst) begin
      bitstream = (y2 + OFFSET - K0 * direct) >= 0.0;
      next_dac = bitstream ? 1.0 : -1.0;
      if (next_dac != dac) begin
        edge_time = now_time + ALPHA + jitter + (next_dac > dac ? SKEW_PS * 1e-3 / PERIOD_NS : 0.0);
        edge_pending = 1;
      end
      direct = next_dac;
    end
  end

endmodule
