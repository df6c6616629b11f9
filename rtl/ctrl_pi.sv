module ctrl_pi (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               load,
    input  logic               acquire_next,
    input  logic [7:0]         load_code,
    input  logic signed [9:0]  offset,
    input  logic [31:0]        kp,
    input  logic [31:0]        ki,
    input  logic               negative,
    input  logic [7:0]         magnitude,
    input  logic [7:0]         magnitude_kick,
    output logic [13:0]        value,
    output logic [31:0]        integral,
    output logic               near_bottom,
    output logic               near_top
);

    localparam int WIDTH = 46;
    localparam int ACQ_P_FACTOR = 5;
    localparam int ACQ_I_FACTOR = 12;
    localparam int GEAR_BITS = 4;
    localparam logic signed [WIDTH-1:0] INTEGRAL_MAX = WIDTH'(255) <<< 24;
    localparam logic signed [WIDTH-1:0] VALUE_MAX    = (WIDTH'(256) <<< 24) - 1;

    logic [31+GEAR_BITS:0]   kp_gear;
    logic [31+GEAR_BITS:0]   ki_gear;
    logic [39+GEAR_BITS:0]   kp_product;
    logic [39+GEAR_BITS:0]   ki_product;
    logic [WIDTH-1:0]        flip;
    logic signed [WIDTH-1:0] proportional;
    logic signed [WIDTH-1:0] increment;
    logic signed [WIDTH-1:0] integral_sum;
    logic signed [WIDTH-1:0] integral_next;
    logic signed [WIDTH-1:0] value_sum;
    logic signed [WIDTH-1:0] value_full;
    logic signed [WIDTH-1:0] move;

    // the geared gains are registered with the conversion that they apply to, and the sign goes into the
    // adders as an inversion and a carry, to keep the path from the registered error to the code short. A new
    // kp or ki reaches the geared gains one cycle after the job writes it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_gear <= '0;
            ki_gear <= '0;
        end else begin
            kp_gear <= acquire_next ? (32 + GEAR_BITS)'(kp) * ACQ_P_FACTOR : (32 + GEAR_BITS)'(kp);
            ki_gear <= acquire_next ? (32 + GEAR_BITS)'(ki) * ACQ_I_FACTOR : (32 + GEAR_BITS)'(ki);
        end
    end
    assign kp_product = kp_gear * magnitude_kick;
    assign ki_product = ki_gear * magnitude;
    assign flip       = {WIDTH{negative}};

    assign proportional = $signed(WIDTH'(kp_product) ^ flip);
    assign increment    = $signed(WIDTH'(ki_product) ^ flip);

    // a coarse move's offset in whole LSBs
    assign move = $signed({{(WIDTH-34){offset[9]}}, offset, 24'd0});

    // integrator and fine value, both saturating
    always_comb begin
        integral_sum = $signed({14'd0, integral}) + increment + move + $signed(WIDTH'(negative));
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_MAX;
        else
            integral_next = integral_sum;

        // the fine value is taken from the unsaturated sum, so it differs from the saturated integrator plus
        // the proportional term only while the integrator is clipped at 0 or 255
        value_sum = $signed({14'd0, integral}) + increment + proportional + move + $signed(WIDTH'({negative, 1'b0}));
        if (value_sum < 0)
            value_full = '0;
        else if (value_sum > VALUE_MAX)
            value_full = VALUE_MAX;
        else
            value_full = value_sum;
    end

    assign value     = value_full[31:18];
    // integrator within one LSB of either end
    assign near_bottom = integral[31:24] == 8'd0;
    assign near_top    = integral[31:25] == 7'h7f;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integral <= '0;
        else if (load)
            integral <= {load_code, 24'd0};
        else if (run)
            integral <= integral_next[31:0];
    end

endmodule
