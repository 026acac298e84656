// Sinc3 decimator by 64 for the modulator's code, in wrap-around integer arithmetic.
module decimator (
    input  logic        clk,
    input  logic        rst,
    input  logic        mode,       // 0: single bit on code[0], 1: three-level code; changed only in reset
    input  logic [1:0]  code,       // mode 1: dH' + dL, 0 to 2; mode 0: the bit b, taken as code 2b
    output logic [19:0] data,       // two's complement window sum less 2^18, 20 bits to hold +2^18 at full scale
    output logic        valid
);

    localparam int WIDTH = 20;
    localparam logic [WIDTH-1:0] MIDSCALE = WIDTH'(1 << 18);
    localparam logic [1:0] PARTIAL_WORDS = 2'd3;  // windows of 190 bits that reach back before the reset

    logic [5:0]       phase;
    logic [1:0]       sample;
    logic [WIDTH-1:0] integral1, integral2, integral3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2;
    logic             strobe1, strobe2;
    logic [1:0]       words;

    assign sample = mode ? code : {code[0], 1'b0};

    // INTEGRATORS
    always_ff @(posedge clk) begin
        if (rst) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else begin
            integral1 <= integral1 + WIDTH'(sample);
            integral2 <= integral2 + integral1;
            integral3 <= integral3 + integral2;
        end
    end

    // DECIMATION PHASE
    // valid stays low for the words whose window still holds the zeros of the reset state.
    always_ff @(posedge clk) begin
        if (rst) begin
            phase   <= '0;
            strobe1 <= 1'b0;
            strobe2 <= 1'b0;
            words   <= '0;
            valid   <= 1'b0;
        end else begin
            phase   <= phase + 6'd1;
            strobe1 <= phase == 6'd63;
            strobe2 <= strobe1;
            if (strobe2 && words != PARTIAL_WORDS) words <= words + 2'd1;
            valid   <= strobe2 && words == PARTIAL_WORDS;
        end
    end

    // COMBS
    // Each comb takes its own clock of the three after the sample, so one subtraction
    // stands between registers. The last one also removes the midscale offset.
    always_ff @(posedge clk) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            data   <= '0;
        end else begin
            if (phase == 6'd63) begin
                comb1  <= integral3 - delay1;
                delay1 <= integral3;
            end
            if (strobe1) begin
                comb2  <= comb1 - delay2;
                delay2 <= comb1;
            end
            if (strobe2) begin
                data   <= comb2 - delay3 - MIDSCALE;
                delay3 <= comb2;
            end
        end
    end

endmodule
