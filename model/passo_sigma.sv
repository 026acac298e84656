// Real-number model of the Passo-Sigma loop: two RC integrators, single-bit or three-level quantizer, NRZ DACs.

`timescale 1ps / 1fs

module passo_sigma #(
  parameter int MODE = 0,                  // 0: single bit, 1: three levels

  // loop coefficients and timing, in loop units and clock periods
  parameter real RHO = 1.0,                // RC of the corner over nominal, both integrators
  parameter real K0 = 1.3,                 // direct path at the corner, from the threshold shift, mode 0
  parameter real K1 = 2.2,                 // DAC2 over DAC1 in loop units
  parameter real ALPHA = 0.54,             // DAC edge after the deciding clock edge, over T
  parameter real SKEW_PS = 0.0,            // extra delay of a rising d against a falling one
  parameter real DAC_GAIN = 1.0,           // I_DAC1 (R1 + 50 Ohm) over full scale
  parameter real OFFSET_MV = 0.0,          // comparator input offset at v2, mode 0

  // three-level quantizer: thresholds of H and L at v2 after each previous code, with k0, Vth and
  // the offsets folded in; by default k0 = 1.0 and Vth = 0.6 Vk0, both tracking T/(RC)
  parameter real HIGH_AFTER_MINUS_MV = 30.05 * (-1.0 + 0.6) / RHO,
  parameter real HIGH_AFTER_ZERO_MV = 30.05 * 0.6 / RHO,
  parameter real HIGH_AFTER_PLUS_MV = 30.05 * (1.0 + 0.6) / RHO,
  parameter real LOW_AFTER_MINUS_MV = 30.05 * (-1.0 - 0.6) / RHO,
  parameter real LOW_AFTER_ZERO_MV = -30.05 * 0.6 / RHO,
  parameter real LOW_AFTER_PLUS_MV = 30.05 * (1.0 - 0.6) / RHO,
  parameter real DAC1_MISMATCH = 0.0,      // A over B less one, DAC1 halves
  parameter real DAC2_MISMATCH = 0.0,      // the same for the switched part of DAC2
  parameter real SKEW_A_PS = 0.0,          // extra delay of a rising element A edge
  parameter real SKEW_B_PS = 0.0,

  // OTAs in place
  parameter real GAIN1_DB = 45.0,
  parameter real UGF1_MHZ = 380.0,
  parameter real SLEW1_V_PER_NS = 1.0,
  parameter real GAIN2_DB = 45.0,
  parameter real UGF2_MHZ = 380.0,
  parameter real SLEW2_V_PER_NS = 1.0,
  parameter real SWING_V = 0.6,            // differential output where an OTA clips

  // DAC1 transition charge beyond I T, differential, of the whole DAC in mode 0 and of both
  // halves in mode 1. Each element edge carries half of it, and zero leaves it out.
  parameter real DAC1_UNIT_FC = 623.45,    // I T
  parameter real DAC1_RISE_FC = 0.0,       // code 0 to 1, at zero virtual ground
  parameter real DAC1_FALL_FC = 0.0,       // code 1 to 0
  parameter real DAC1_SLOPE_AF_PER_MV = 0.0,  // against the virtual ground per side

  // noise and jitter, zero for a quiet run
  parameter real NOISE_UV = 0.0,           // first integrator, rms over 1 MHz, a .noise estimate
  parameter real JITTER_PS = 0.0,          // rms, on every DAC edge
  parameter longint unsigned SEED = 64'd1
) (
  input  logic clk,
  input  logic rst,
  input  real  vin,                        // differential, volts
  output logic high,                       // corrected dH', and d in mode 0
  output logic low                         // dL, and d in mode 0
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
  localparam real GAIN1 = 10.0 ** (GAIN1_DB / 20.0);
  localparam real LEAK1 = (V1_UNIT / FULL_SCALE_V) / (GAIN1 * RHO);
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
  real element_a, element_b;          // half elements, -1/2, 0 in reset, +1/2
  real next_a, next_b;
  real dac1, dac2;                    // DAC levels, single-bit units
  real edge_time_a, edge_time_b;      // time of the pending element edge, clocks
  bit  edge_pending_a, edge_pending_b;
  bit  raw_high, raw_low;             // comparator decisions before the correction
  bit  toggle;                        // 1: element A takes the positive side of the next code 0
  int  code;                          // -1, 0, +1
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
  // Time in clocks. With the DAC levels constant over a step:
  //   x1' = (u + n - g d1) / rho - l1 x1              y1' = w1 (x1 - y1), |y1'| <= S1
  //   x2' = (y1 - k1 g d2) / rho - l2 x2              y2' = w2 (x2 - y2), |y2'| <= S2
  // with di = (1 + mi/2) eA + (1 - mi/2) eB in mode 1 and eA + eB in mode 0,
  // l1 = (V1 unit / FS) / (A1 rho) and l2 = (V2 unit / V1 unit) / (A2 rho).
  // Heun's method, at most 1/128 of a clock a step. An OTA at its swing stops its capacitor
  // charging, so the integrator state is held at the same limit as the output.
  // At each DAC1 edge of an element x1 steps by -g q / (Q rho), with Q = I T and
  //   q = (q_rise or q_fall + s vg) / 2,      vg = V1 unit (x1 - y1 + y1 / A1) / 2
  // the element's share of DAC1's transition charge at the virtual ground per side just before
  // the edge. q counts like the DAC's own current, and vg is positive with the p side high.
  task automatic derivatives(input real a1, b1, a2, b2, output real da1, db1, da2, db2);
    da1 = (u + noise - DAC_GAIN * dac1) / RHO - LEAK1 * a1;
    db1 = clip(POLE1 * (a1 - b1), SLEW1);
    da2 = (b1 - K1 * DAC_GAIN * dac2) / RHO - LEAK2 * a2;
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

  // The sum of two halves is exact, so mode 0 keeps the single-bit levels to the last bit.
  task automatic update_levels();
    if (MODE == 0) begin
      dac1 = element_a + element_b;
      dac2 = dac1;
    end else begin
      dac1 = (1.0 + DAC1_MISMATCH / 2.0) * element_a + (1.0 - DAC1_MISMATCH / 2.0) * element_b;
      dac2 = (1.0 + DAC2_MISMATCH / 2.0) * element_a + (1.0 - DAC2_MISMATCH / 2.0) * element_b;
    end
  endtask

  // step of x1 for one element edge
  function automatic real edge_charge(input bit rising, input real vg_mv);
    real charge_fc;
    charge_fc = ((rising ? DAC1_RISE_FC : DAC1_FALL_FC) + DAC1_SLOPE_AF_PER_MV * 1e-3 * vg_mv) / 2.0;
    return DAC_GAIN * charge_fc / DAC1_UNIT_FC / RHO;
  endfunction

  // Steps end on the pending element edges, so each edge falls exactly where it is due.
  task automatic advance(input real target);
    real stop, vg_mv;
    while (now_time < target) begin
      stop = now_time + 1.0 / STEPS_PER_CLOCK;
      if (stop > target) stop = target;
      if (edge_pending_a && edge_time_a < stop) stop = edge_time_a > now_time ? edge_time_a : now_time;
      if (edge_pending_b && edge_time_b < stop) stop = edge_time_b > now_time ? edge_time_b : now_time;
      if (rst) begin
        x1 = 0.0; y1 = 0.0; x2 = 0.0; y2 = 0.0;
      end else if (stop > now_time) begin
        integrate(stop - now_time);
      end
      now_time = stop;
      vg_mv = V1_UNIT * (x1 - y1 + y1 / GAIN1) / 2.0 * 1e3;
      if (edge_pending_a && edge_time_a <= now_time) begin
        x1 = x1 - edge_charge(next_a > element_a, vg_mv);
        element_a = next_a;
        edge_pending_a = 0;
      end
      if (edge_pending_b && edge_time_b <= now_time) begin
        x1 = x1 - edge_charge(next_b > element_b, vg_mv);
        element_b = next_b;
        edge_pending_b = 0;
      end
      update_levels();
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
    u = 0.0; noise = 0.0; direct = 0.0;
    element_a = 0.0; element_b = 0.0;
    update_levels();
    edge_pending_a = 0; edge_pending_b = 0;
    raw_high = 0; raw_low = 0; toggle = 0; code = 0;
    now_time = 0.0;
    clear_peaks();
    high = 1'b0;
    low = 1'b0;
  end

  // INPUT
  always @(vin) begin
    advance(clocks_now());
    u = vin / FULL_SCALE_V;
  end

  // RESET
  // While rst is high both DACs are balanced and the latches and the toggle are cleared. At
  // release the retiming latches, transparent while clk is low, pass the cleared code (-1).
  always @(rst) begin
    advance(clocks_now());
    edge_pending_a = 0;
    edge_pending_b = 0;
    high = 1'b0;
    low = 1'b0;
    toggle = 0;
    code = -1;
    direct = rst ? 0.0 : -1.0;
    element_a = rst ? 0.0 : -0.5;
    element_b = element_a;
    update_levels();
  end

  // COMPARATORS AND DACS
  // Each element moves on the shared edge, a rising one later by its own skew.
  task automatic schedule(input real jitter, skew_ps, level, element, output real next, inout real edge_time,
                          inout bit edge_pending);
    next = level;
    if (next != element) begin
      edge_time = now_time + ALPHA + jitter + (next > element ? skew_ps * 1e-3 / PERIOD_NS : 0.0);
      edge_pending = 1;
    end
  endtask

  // thresholds in loop units at v2 after the previous code
  function automatic real threshold(input bit upper, input int previous);
    case (previous)
      -1: return (upper ? HIGH_AFTER_MINUS_MV : LOW_AFTER_MINUS_MV) * 1e-3 / V2_UNIT;
      0: return (upper ? HIGH_AFTER_ZERO_MV : LOW_AFTER_ZERO_MV) * 1e-3 / V2_UNIT;
      default: return (upper ? HIGH_AFTER_PLUS_MV : LOW_AFTER_PLUS_MV) * 1e-3 / V2_UNIT;
    endcase
  endfunction

  always @(posedge clk) begin
    real jitter;
    advance(clocks_now());
    noise = NOISE_SIGMA * gaussian();
    jitter = JITTER_SIGMA * gaussian();
    if (!rst && MODE == 0) begin
      high = (y2 + OFFSET - K0 * direct) >= 0.0;
      low = high;
      code = high ? 1 : -1;
      schedule(jitter, SKEW_PS, high ? 0.5 : -0.5, element_a, next_a, edge_time_a, edge_pending_a);
      schedule(jitter, SKEW_PS, high ? 0.5 : -0.5, element_b, next_b, edge_time_b, edge_pending_b);
      direct = high ? 1.0 : -1.0;
    end else if (!rst) begin
      raw_high = y2 >= threshold(1, code);
      raw_low = y2 >= threshold(0, code);
      low = raw_low;
      high = raw_high && raw_low;
      code = int'(high) + int'(low) - 1;
      schedule(jitter, SKEW_A_PS, low && (high || toggle) ? 0.5 : -0.5, element_a, next_a, edge_time_a,
               edge_pending_a);
      schedule(jitter, SKEW_B_PS, low && (high || !toggle) ? 0.5 : -0.5, element_b, next_b, edge_time_b,
               edge_pending_b);
      if (code == 0) toggle = !toggle;
      direct = code;
    end
  end

endmodule
