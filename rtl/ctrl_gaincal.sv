module ctrl_gaincal #(
    parameter logic [3:0]  LAG         = 4'd8,
    parameter logic [1:0]  AGREE       = 2'd2,
    parameter logic [1:0]  DISAGREE    = 2'd3,
    parameter logic [3:0]  FAST_SHIFT  = 4'd10,
    parameter logic [3:0]  SLOW_SHIFT  = 4'd14,
    parameter logic [12:0] FAST_CYCLES = 13'd4096
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        update,
    input  logic        acquire,
    input  logic        negative,
    input  logic [31:0] kp,
    input  logic [31:0] ki,
    output logic [31:0] kp_loop,
    output logic [31:0] ki_loop,
    output logic [11:0] multiplier
);

    localparam int FRACTION = 8;
    localparam int WIDTH = 12 + SLOW_SHIFT;
    localparam logic [WIDTH:0] LOW  = (WIDTH+1)'(32) << SLOW_SHIFT;
    localparam logic [WIDTH:0] HIGH = ((WIDTH+1)'(2048) << SLOW_SHIFT) - 1;

    logic [WIDTH-1:0]  accumulator;
    logic [LAG-1:0]    history;
    logic [12:0]       count;
    logic [31:0]       kp_scaled;
    logic [31:0]       ki_scaled;
    logic              agree;
    logic [13:0]       step_agree;
    logic [13:0]       step_disagree;
    logic [WIDTH:0]    step;
    logic [WIDTH+1:0]  sum;
    logic [WIDTH-1:0]  accumulator_next;
    logic [43:0]       kp_product;
    logic [43:0]       ki_product;

    assign multiplier = accumulator[WIDTH-1:SLOW_SHIFT];

    // agreement with the sign LAG codes back moves the multiplier in proportion to itself
    assign agree         = negative == history[LAG-1];
    assign step_agree    = 14'(AGREE) * multiplier;
    assign step_disagree = 14'(DISAGREE) * multiplier;
    assign step = (count < 13'(FAST_CYCLES))
                ? (WIDTH+1)'(agree ? step_agree : step_disagree) << (SLOW_SHIFT - FAST_SHIFT)
                : (WIDTH+1)'(agree ? step_agree : step_disagree);
    assign sum  = agree ? {1'b0, accumulator} + step : {1'b0, accumulator} - step;

    // a borrow out of the sum is a step below zero, which clamps at the floor too
    assign accumulator_next = (sum[WIDTH+1] || sum < {1'b0, LOW}) ? WIDTH'(LOW)
                            : (sum > {1'b0, HIGH})               ? WIDTH'(HIGH)
                            : sum[WIDTH-1:0];

    assign kp_product = kp * multiplier;
    assign ki_product = ki * multiplier;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= WIDTH'(1 << FRACTION) << SLOW_SHIFT;
            history     <= '0;
            count       <= '0;
            kp_scaled   <= '0;
            ki_scaled   <= '0;
        end else begin
            kp_scaled <= (|kp_product[43:40]) ? 32'hFFFF_FFFF : kp_product[39:8];
            ki_scaled <= (|ki_product[43:40]) ? 32'hFFFF_FFFF : ki_product[39:8];
            if (restart) begin
                accumulator <= WIDTH'(1 << FRACTION) << SLOW_SHIFT;
                history     <= '0;
                count       <= '0;
            end else if (update) begin
                history <= {history[LAG-2:0], negative};
                if (count != 13'(FAST_CYCLES))
                    count <= count + 13'd1;
                if (count >= 13'(LAG))
                    accumulator <= accumulator_next;
            end
        end
    end

    // the acquisition gear keeps the uncalibrated gains, because there the tdc is linear
    assign kp_loop = acquire ? kp : kp_scaled;
    assign ki_loop = acquire ? ki : ki_scaled;

endmodule
