`timescale 1ps/1ps

module tb_loop_ctrl;

    logic [21:0] inputs = '0;
    logic [39:0] outputs;
    int          failures = 0;

    loop_ctrl #(.INIT_FINE(8'd200), .INIT_COARSE(7'd9), .INIT_N(5'd27), .INIT_TRIM(3'd6)) dut (
        .inputs(inputs), .outputs(outputs)
    );

    `include "check.svh"

    task automatic clock;
        #2000 inputs[0] = 1'b1;
        #2000 inputs[0] = 1'b0;
    endtask

    initial begin
        repeat (3) clock();
        inputs[1] = 1'b1;
        inputs[10] = 1'b1;
        inputs[9] = 1'b0;
        inputs[8:2] = 7'd5;
        repeat (4) clock();
        check("dco_en_bit", outputs[0] == 1'b1, $sformatf("outputs %b", outputs));
        check("coarse_bits", outputs[7:1] == 7'd9, $sformatf("coarse %0d", outputs[7:1]));
        check("fine_bits", outputs[15:8] == 8'd200, $sformatf("fine %0d", outputs[15:8]));
        check("n_bits", outputs[20:16] == 5'd27, $sformatf("n %0d", outputs[20:16]));
        check("trim_bits", outputs[25:23] == 3'd6, $sformatf("trim %0d", outputs[25:23]));
        check("error_half", $signed(outputs[39:31]) == -9, $sformatf("error_half %0d", $signed(outputs[39:31])));
        inputs[10] = 1'b0;
        inputs[9] = 1'b1;
        clock();
        check("error_half_saturated", $signed(outputs[39:31]) == 253, $sformatf("error_half %0d", $signed(outputs[39:31])));
        check("first_bit_low", outputs[30] == 1'b0, $sformatf("outputs %b", outputs));
        force dut.dut.tdc_first = 1'b1;
        #1;
        check("first_bit", outputs[30] == 1'b1 && $signed(outputs[39:31]) == 253,
              $sformatf("outputs %b", outputs));
        release dut.dut.tdc_first;

        if (failures == 0)
            $display("PASS tb_loop_ctrl");
        else
            $display("FAIL tb_loop_ctrl: %0d failures", failures);
        $finish;
    end

endmodule
