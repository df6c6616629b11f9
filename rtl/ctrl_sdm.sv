module ctrl_sdm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        step,
    input  logic [13:0] value,
    output logic [7:0]  code
);

    localparam logic [15:0] LFSR_SEED = 16'hACE1;
    localparam logic [15:0] LFSR_TAPS = 16'hB400;

    logic [6:0]  accumulator;
    logic [15:0] lfsr;
    logic [7:0]  sum;
    logic [8:0]  rounded;

    // dither of one LSB below the six fraction bits
    assign sum     = {1'b0, accumulator} + {1'b0, value[5:0], 1'b0} + {7'd0, lfsr[0]};
    assign rounded = {1'b0, value[13:6]} + {8'd0, sum[7]};
    assign code    = rounded[8] ? 8'd255 : rounded[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            lfsr        <= LFSR_SEED;
        end else if (step) begin
            accumulator <= sum[6:0];
            lfsr        <= lfsr[0] ? ((lfsr >> 1) ^ LFSR_TAPS) : (lfsr >> 1);
        end
    end

endmodule
