module ctrl_tdc_error (
    input  logic [6:0]        laps,
    input  logic              sign,
    input  logic              done,
    output logic signed [8:0] error_half
);

    logic [8:0] magnitude;

    // a zero lap count cannot occur when done, but is read as one lap so the sign is kept
    always_comb begin
        if (!done)
            magnitude = 9'd253;
        else if (laps == 7'd0)
            magnitude = 9'd1;
        else
            magnitude = {1'b0, laps, 1'b0} - 9'd1;
    end

    assign error_half = sign ? $signed(magnitude) : -$signed(magnitude);

endmodule
