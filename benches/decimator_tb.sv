// Self-checking testbench of the sinc3 decimator, fed by the real-number modulator model in both modes.

`timescale 1ps / 1fs

module decimator_tb;

  localparam real PERIOD_PS = 7812.5;
  localparam real FULL_SCALE_V = 0.4;
  localparam real TONE_HZ = 250e3;
  localparam real PI = 3.14159265358979;
  localparam int INPUT_STEPS = 16;         // input updates a clock
  localparam int CLOCKS_IN_RESET = 8;
  localparam int WORD_CLOCKS = 64;
  localparam int TAPS = 3 * (WORD_CLOCKS - 1) + 1;
  localparam int WORDS_PER_SEGMENT = 70;
  localparam int SEGMENTS = 8;             // four in mode 0, then four in mode 1
  localparam int SEGMENT_CLOCKS = WORDS_PER_SEGMENT * WORD_CLOCKS;
  localparam int MAX_BITS = SEGMENTS * SEGMENT_CLOCKS + 1024;

  // Word j leaves the decimator on the edge 64 j + 65 after the release, and the newest bit in
  // its window is the one taken on edge 64 j + 60.
  localparam int FIRST_WORD_EDGE = 65;
  localparam int NEWEST_BIT_LAG = 5;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic mode = 1'b0;
  real vin = 0.0;
  logic single_high, single_low, three_high, three_low;
  logic [1:0] code;
  logic [19:0] data;
  logic valid;

  // MODULATORS
  // One model a mode; the other waits in reset.
  passo_sigma #(.MODE(0)) single (.clk(clk), .rst(rst || mode), .vin(vin), .high(single_high), .low(single_low));
  passo_sigma #(.MODE(1)) three (.clk(clk), .rst(rst || !mode), .vin(vin), .high(three_high), .low(three_low));

  // The models change their outputs in the time step of the rising edge, so the decimator takes
  // the code through a falling-edge register to avoid a race between the two. In mode 0 code[1]
  // carries the inverted bit, which the decimator must ignore.
  always @(negedge clk) code <= mode ? 2'(three_high) + 2'(three_low) : {!single_high, single_high};

  decimator dut (.clk(clk), .rst(rst), .mode(mode), .code(code), .data(data), .valid(valid));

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

  // STIMULUS
  int segment = -1;
  real dc_level [SEGMENTS] = '{0.0, -0.5, 0.0, 0.5, 0.0, -0.5, 0.0, 0.5};  // of full scale
  real tone_amplitude = 0.5;                                              // of full scale, -6 dBFS

  initial begin
    forever begin
      if (segment % 4 == 0)
        vin = tone_amplitude * FULL_SCALE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-12);
      else if (segment > 0)
        vin = dc_level[segment] * FULL_SCALE_V;
      #(PERIOD_PS / INPUT_STEPS);
    end
  end

  // REFERENCE KERNEL
  int kernel [TAPS];
  initial begin
    int next [TAPS];
    for (int tap = 0; tap < TAPS; tap++) kernel[tap] = tap < WORD_CLOCKS ? 1 : 0;
    for (int pass = 1; pass < 3; pass++) begin
      for (int tap = 0; tap < TAPS; tap++) begin
        next[tap] = 0;
        for (int lag = 0; lag < WORD_CLOCKS && lag <= tap; lag++) next[tap] += kernel[tap - lag];
      end
      for (int tap = 0; tap < TAPS; tap++) kernel[tap] = next[tap];
    end
  end

  // RECORD AND CHECK
  // A word is due only when its whole window of TAPS codes was taken after the last release.
  // The words before it must keep valid low. A bit b counts as code 2b.
  logic [1:0] recorded [MAX_BITS];
  int bit_segment [MAX_BITS];
  int edges = 0;              // edges since the last release
  bit released = 1'b0;
  int failures = 0;
  int unknown_outputs = 0;
  int unknown_bits = 0;
  int words = 0;
  int settled [SEGMENTS];
  real settled_sum [SEGMENTS];
  real settled_min [SEGMENTS];
  real settled_max [SEGMENTS];

  initial begin
    for (int index = 0; index < SEGMENTS; index++) begin
      settled[index] = 0;
      settled_sum[index] = 0.0;
      settled_min[index] = 1e9;
      settled_max[index] = -1e9;
    end
  end

  function automatic logic [19:0] expected_word(input int newest);
    int count = 0;
    for (int tap = 0; tap < TAPS; tap++)
      if (newest - tap >= 0) count += kernel[tap] * recorded[newest - tap];
    return 20'(count - (1 << 18));
  endfunction

  always @(posedge clk) begin
    if (rst) begin
      edges <= 0;
    end else begin
      if ($isunknown(code) || (mode && code == 2'd3)) unknown_bits <= unknown_bits + 1;
      recorded[edges] <= $isunknown(code) ? 2'd0 : (mode ? code : {code[0], 1'b0});
      bit_segment[edges] <= segment;
      edges <= edges + 1;
    end
  end

  always @(negedge clk) begin
    int word;
    int newest;
    bit due;
    real level;
    if (released) begin
      for (int position = 0; position < 20; position++)
        if (data[position] !== 1'b0 && data[position] !== 1'b1) unknown_outputs++;
      if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;
    end
    if (released && !rst) begin
      newest = edges - 1 - NEWEST_BIT_LAG;
      due = edges > FIRST_WORD_EDGE && (edges - 1 - FIRST_WORD_EDGE) % WORD_CLOCKS == 0 && newest - TAPS + 1 >= 0;
      if (valid !== due) begin
        failures++;
        $display("decimator_tb: valid is %b after edge %0d since release, expected %b", valid, edges - 1, due);
      end
      if (due) begin
        word = (edges - 1 - FIRST_WORD_EDGE) / WORD_CLOCKS;
        words++;
        if (data !== expected_word(newest)) begin
          failures++;
          if (failures <= 10)
            $display("decimator_tb: word %0d is %0d, expected %0d", word, $signed(data), $signed(expected_word(newest)));
        end
        if (newest - TAPS + 1 >= 0 && bit_segment[newest - TAPS + 1] == bit_segment[newest]) begin
          level = $itor($signed(data)) / 262144.0;
          settled[bit_segment[newest]]++;
          settled_sum[bit_segment[newest]] += level;
          if (level < settled_min[bit_segment[newest]]) settled_min[bit_segment[newest]] = level;
          if (level > settled_max[bit_segment[newest]]) settled_max[bit_segment[newest]] = level;
        end
      end
    end
  end

  // SEQUENCE
  // In each mode the last DC segment starts from a second reset, taken with the filter full, and
  // mode changes in the middle of a reset.
  task automatic release_reset();
    @(negedge clk);
    rst = 1'b0;
    released = 1'b1;
  endtask

  task automatic reset_pulse(input int clocks, input logic next_mode);
    @(negedge clk);
    rst = 1'b1;
    repeat (clocks / 2) @(negedge clk);
    mode = next_mode;
    repeat (clocks - clocks / 2) @(negedge clk);
    rst = 1'b0;
  endtask

  initial begin
    repeat (CLOCKS_IN_RESET) @(negedge clk);
    segment = 0;
    release_reset();
    for (int index = 0; index < SEGMENTS; index++) begin
      segment = index;
      if (index % 4 == 3) reset_pulse(4, mode);
      if (index == 4) reset_pulse(CLOCKS_IN_RESET, 1'b1);
      repeat (SEGMENT_CLOCKS) @(negedge clk);
    end
    @(negedge clk);

    for (int index = 0; index < SEGMENTS; index++)
      $display("segment %0d mode %0d input %s settled_words %0d mean %.5f min %.5f max %.5f of full scale",
               index, index / 4, index % 4 == 0 ? "tone" : "dc", settled[index],
               settled[index] ? settled_sum[index] / settled[index] : 0.0, settled_min[index], settled_max[index]);
    $display("words %0d", words);
    $display("unknown_bits %0d", unknown_bits);
    failures += unknown_bits;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
