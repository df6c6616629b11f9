module ctrl_arith (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        divide,
    input  logic [5:0]  bits,
    input  logic [47:0] high,
    input  logic [47:0] low,
    input  logic [47:0] operand,
    output logic        busy,
    output logic [47:0] result
);

    // a product is operand times the top `bits` bits of low. A quotient shifts the top `bits` bits of low
    // into the remainder, which starts as high, so the caller loads high with the dividend's upper part. A
    // remainder that starts at or above the divisor saturates the quotient.

    logic [47:0] accumulator;
    logic [47:0] shifter;
    logic [47:0] divisor;
    logic        dividing;
    logic        checked;
    logic        overflow;
    logic [5:0]  count;
    logic [5:0]  width;

    logic [48:0] trial;
    logic [49:0] sum;
    logic        fits;

    assign trial = dividing ? {accumulator, shifter[47]} : {accumulator, 1'b0};
    assign sum   = dividing ? {1'b0, trial} - {2'b0, divisor}
                            : {1'b0, trial} + {2'b0, shifter[47] ? divisor : 48'd0};
    assign fits  = !sum[49];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            shifter     <= '0;
            divisor     <= '0;
            dividing    <= 1'b0;
            checked     <= 1'b0;
            overflow    <= 1'b0;
            count       <= '0;
            width       <= '0;
            busy        <= 1'b0;
            result      <= '0;
        end else if (start) begin
            accumulator <= divide ? high : '0;
            shifter     <= low;
            divisor     <= operand;
            dividing    <= divide;
            checked     <= !divide;
            overflow    <= 1'b0;
            count       <= bits;
            width       <= bits;
            busy        <= 1'b1;
        end else if (busy) begin
            if (!checked) begin
                // remainder against divisor before the first quotient bit
                checked  <= 1'b1;
                overflow <= (accumulator >= divisor);
            end else if (count != 6'd0) begin
                count <= count - 6'd1;
                if (dividing) begin
                    accumulator <= fits ? sum[47:0] : trial[47:0];
                    shifter     <= {shifter[46:0], fits};
                end else begin
                    accumulator <= sum[47:0];
                    shifter     <= {shifter[46:0], 1'b0};
                end
            end else begin
                busy <= 1'b0;
                if (!dividing)
                    result <= accumulator;
                else if (overflow || divisor == '0)
                    result <= (48'd1 << width) - 48'd1;
                else
                    result <= shifter & ((48'd1 << width) - 48'd1);
            end
        end
    end

endmodule
