module ctrl_pi (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               load,
    input  logic               acquire,
    input  logic [7:0]         load_code,
    input  logic [31:0]        kp,
    input  logic [31:0]        ki,
    input  logic signed [8:0]  error_half,
    output logic [13:0]        value,
    output logic [31:0]        integral
);

    localparam int WIDTH = 46;
    localparam logic signed [WIDTH-1:0] INTEGRAL_MAX = WIDTH'(255) <<< 24;
    localparam logic signed [WIDTH-1:0] VALUE_MAX    = (WIDTH'(256) <<< 24) - 1;

    logic                    negative;
    logic [7:0]              magnitude;
    logic [39:0]             kp_product;
    logic [39:0]             ki_product;
    logic signed [WIDTH-1:0] proportional;
    logic signed [WIDTH-1:0] increment;
    logic signed [WIDTH-1:0] integral_sum;
    logic signed [WIDTH-1:0] integral_next;
    logic signed [WIDTH-1:0] value_sum;
    logic signed [WIDTH-1:0] value_full;

    // unsigned products on the magnitude keep the multipliers narrow
    assign negative   = error_half[8];
    assign magnitude  = negative ? 8'(-error_half) : error_half[7:0];
    assign kp_product = kp * magnitude;
    assign ki_product = ki * magnitude;

    // doubled and quadrupled in the acquisition gear
    always_comb begin
        proportional = $signed(WIDTH'(kp_product));
        increment    = $signed(WIDTH'(ki_product));
        if (acquire) begin
            proportional = proportional <<< 1;
            increment    = increment <<< 2;
        end
        if (negative) begin
            proportional = -proportional;
            increment    = -increment;
        end
    end

    // integrator and fine value, both saturating
    always_comb begin
        integral_sum = $signed({14'd0, integral}) + increment;
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_MAX;
        else
            integral_next = integral_sum;

        value_sum = integral_next + proportional;
        if (value_sum < 0)
            value_full = '0;
        else if (value_sum > VALUE_MAX)
            value_full = VALUE_MAX;
        else
            value_full = value_sum;
    end

    assign value = value_full[31:18];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integral <= '0;
        else if (load)
            integral <= {load_code, 24'd0};
        else if (run)
            integral <= integral_next[31:0];
    end

endmodule
