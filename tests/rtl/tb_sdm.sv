`timescale 1ns/1ps

module tb_sdm;

    localparam int CYCLES = 1024;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [13:0] value;
    logic [7:0]  code;
    int          failures = 0;
    int          sum;
    real         average;
    real         expected;

    ctrl_sdm dut (.clk(clk), .rst_n(rst_n), .step(1'b1), .value(value), .code(code));

    always #2 clk = ~clk;

    task automatic run_case(input logic [7:0] integer_part, input logic [5:0] fraction);
        value = {integer_part, fraction};
        sum = 0;
        repeat (CYCLES) begin
            @(posedge clk);
            sum += code;
        end
        average  = real'(sum) / CYCLES;
        expected = integer_part + fraction / 64.0;
        if (average - expected <= 1.0 / 64 && expected - average <= 1.0 / 64)
            $display("PASS sdm_%0d_%0d average %f", integer_part, fraction, average);
        else begin
            $display("FAIL sdm_%0d_%0d: average %f, expected %f", integer_part, fraction, average, expected);
            failures++;
        end
    endtask

    initial begin
        value = '0;
        #5 rst_n = 1'b1;
        run_case(8'd100, 6'd0);
        run_case(8'd100, 6'd1);
        run_case(8'd100, 6'd21);
        run_case(8'd100, 6'd32);
        run_case(8'd100, 6'd63);
        run_case(8'd0, 6'd5);

        // the carry must never wrap the top code
        value = {8'd255, 6'd40};
        repeat (64) begin
            @(posedge clk);
            if (code != 8'd255) begin
                $display("FAIL sdm_top_saturates: code %0d", code);
                failures++;
            end
        end

        if (failures == 0)
            $display("PASS tb_sdm");
        else
            $display("FAIL tb_sdm: %0d failures", failures);
        $finish;
    end

endmodule
