`timescale 1ns/1ps

// d_cosim takes one input and one output vector, most significant bit first
module cal_sar_cosim (
    input  wire [2:0] inputs,
    output wire [7:0] outputs
);

    cal_sar calibration (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .dec     (inputs[0]),
        .code    (outputs[7:3]),
        .half    (outputs[2]),
        .cmp_clk (outputs[1]),
        .cal_done(outputs[0])
    );

endmodule
