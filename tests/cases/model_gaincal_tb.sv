`timescale 1ps/1ps

// ctrl_gaincal fed pseudo-random signs that flip one cycle in four and later one in sixteen, with gaps in the
// updates, acquisition pulses and a change of kp; the inputs for each rising edge and the outputs before it are
// logged for the model
module model_gaincal_tb;

    localparam int CYCLES = 9000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        update = 1'b0;
    logic        acquire = 1'b0;
    logic        negative = 1'b0;
    logic [31:0] kp = 32'd3_000_000;
    logic [31:0] ki = 32'd250_000;
    logic [31:0] kp_loop;
    logic [31:0] ki_loop;
    logic [11:0] multiplier;
    logic [15:0] random = 16'hACE1;
    int          cycle = 0;

    ctrl_gaincal dut (.clk(clk), .rst_n(rst_n), .restart(1'b0), .update(update), .acquire(acquire), .negative(negative),
                      .kp(kp), .ki(ki), .kp_loop(kp_loop), .ki_loop(ki_loop), .multiplier(multiplier));

    always #2000 clk = ~clk;

    always @(negedge clk) begin
        if (rst_n) begin
            random   <= {random[14:0], random[15] ^ random[13] ^ random[12] ^ random[10]};
            negative <= (cycle < 2000 ? &random[1:0] : random[3:0] == 4'd0) ? ~negative : negative;
            acquire  <= (cycle % 1100) >= 1090;
            update   <= (cycle % 700) < 684 && !((cycle % 1100) >= 1090);
            if (cycle == 3000)
                kp <= 32'd4_000_000_000;
            cycle <= cycle + 1;
        end
    end

    // registers move on nonblocking assignments, so the edge's inputs and the outputs in front of it are shown
    always @(posedge clk) begin
        if (rst_n)
            $display("edge %0d %0d %0d %0d %0d %0d %0d %0d", update, acquire, negative, multiplier, kp, ki, kp_loop,
                     ki_loop);
    end

    initial begin
        #10000 rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk);
        $finish;
    end

endmodule
