`timescale 1ns/1ps

// d_cosim takes one input and one output vector, most significant bit first.
// calsim runs one calibration from reset, so the test and restart inputs are held
// inactive and the readback is left open.
module cal_sar_cosim (
    input  wire [2:0] inputs,
    output wire [8:0] outputs
);

    cal_sar calibration (
        .clk          (inputs[2]),
        .rst_n        (inputs[1]),
        .dec          (inputs[0]),
        .cal_start    (1'b0),
        .override     (1'b0),
        .override_code(5'b00000),
        .override_half(1'b0),
        .code         (outputs[8:4]),
        .half         (outputs[3]),
        .cmp_clk      (outputs[2]),
        .cal_done     (outputs[1]),
        .range_end    (outputs[0]),
        .cal_code     (),
        .status       ()
    );

endmodule
