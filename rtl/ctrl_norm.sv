module ctrl_norm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  n,
    input  logic [15:0] norm_s,
    input  logic [15:0] norm_kf,
    input  logic [15:0] gain_p,
    input  logic [15:0] gain_i,
    output logic [20:0] scale,
    output logic        ready,
    output logic [31:0] kp,
    output logic [31:0] ki
);

    localparam int STEPS_PER_CYCLE = 7;
    localparam logic [16:0] F_REF_HALF_KHZ = 17'd125000;

    logic [4:0]  n_used;
    logic [15:0] s_used;
    logic [15:0] kf_used;
    logic        loaded;
    logic        busy;
    logic [1:0]  cycle;
    logic        overflow;
    logic [31:0] denominator;
    logic [31:0] remainder;
    logic [20:0] dividend;
    logic [20:0] quotient;

    logic        changed;
    logic        start;
    logic [21:0] numerator;

    logic [31:0] remainder_next;
    logic [20:0] dividend_next;
    logic [20:0] quotient_next;

    logic [36:0] kp_product;
    logic [36:0] ki_product;

    assign changed   = (n != n_used) || (norm_s != s_used) || (norm_kf != kf_used);
    assign start     = !loaded || changed;
    assign numerator = 22'(F_REF_HALF_KHZ * n);
    assign ready     = loaded && !busy && !changed;

    // restoring division, seven quotient bits a cycle
    logic [31:0] remainder_chain [0:STEPS_PER_CYCLE];
    logic [20:0] dividend_chain  [0:STEPS_PER_CYCLE];
    logic [20:0] quotient_chain  [0:STEPS_PER_CYCLE];

    assign remainder_chain[0] = remainder;
    assign dividend_chain[0]  = dividend;
    assign quotient_chain[0]  = quotient;

    for (genvar i = 0; i < STEPS_PER_CYCLE; i++) begin : division_step
        logic [32:0] trial;
        logic [33:0] difference;
        logic        fits;

        assign trial      = {remainder_chain[i], dividend_chain[i][20]};
        assign difference = {1'b0, trial} - {2'b0, denominator};
        assign fits       = !difference[33];

        assign remainder_chain[i+1] = fits ? difference[31:0] : trial[31:0];
        assign dividend_chain[i+1]  = {dividend_chain[i][19:0], 1'b0};
        assign quotient_chain[i+1]  = {quotient_chain[i][19:0], fits};
    end

    assign remainder_next = remainder_chain[STEPS_PER_CYCLE];
    assign dividend_next  = dividend_chain[STEPS_PER_CYCLE];
    assign quotient_next  = quotient_chain[STEPS_PER_CYCLE];

    // the quotient has 21 bits, so the dividend above them must stay below the denominator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_used      <= '0;
            s_used      <= '0;
            kf_used     <= '0;
            loaded      <= 1'b0;
            busy        <= 1'b0;
            cycle       <= '0;
            overflow    <= 1'b0;
            denominator <= '0;
            remainder   <= '0;
            dividend    <= '0;
            quotient    <= '0;
            scale       <= '0;
        end else if (start) begin
            n_used      <= n;
            s_used      <= norm_s;
            kf_used     <= norm_kf;
            loaded      <= 1'b1;
            busy        <= 1'b1;
            cycle       <= '0;
            denominator <= norm_s * norm_kf;
            remainder   <= 32'(numerator[21:5]);
            dividend    <= {numerator[4:0], 16'd0};
            quotient    <= '0;
        end else if (busy) begin
            remainder <= remainder_next;
            dividend  <= dividend_next;
            quotient  <= quotient_next;
            cycle     <= cycle + 2'd1;
            if (cycle == 2'd0)
                overflow <= remainder >= denominator;
            if (cycle == 2'd2) begin
                busy  <= 1'b0;
                scale <= overflow ? '1 : quotient_next;
            end
        end
    end

    // loop gains in fine LSBs per half-lap, 24 fractional bits
    assign kp_product = gain_p * scale;
    assign ki_product = gain_i * scale;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp <= '0;
            ki <= '0;
        end else begin
            kp <= kp_product[36] ? '1 : kp_product[35:4];
            ki <= 32'(ki_product[36:8]);
        end
    end

endmodule
