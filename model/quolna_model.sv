`timescale 1ns/1ps

// Real-number model of Quolna for chip-level simulation of the receive path. The bias
// DAC, replica and comparator are behavioural and close the loop through the same
// cal_sar as the chip, so code, half, cal_done and range_end follow the RTL. The RF
// path carries a 60 GHz amplitude and phase from rf_in to rf_out with the gain of the
// calibrated stage current, a compression law on the output stage and a Friis noise figure.
module quolna_model #(
    // bias DAC and replica
    parameter real DAC_BASE_CURRENT = 0.96e-3,
    parameter real DAC_UNIT_CURRENT = 60.0e-6,
    parameter real REPLICA_RATIO = 1.0,

    // plain gain path
    parameter real GAIN_DB = 15.0,
    parameter real PHASE_DEG = 0.0,
    parameter real OUTPUT_SATURATION = 0.5,
    parameter real NOISE_FIGURE_DB = 5.3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       override,
    input  logic [4:0] override_code,
    input  logic       override_half,
    input  real        iref,
    input  real        rf_in_amp,
    input  real        rf_in_phase,
    output real        rf_out_amp,
    output real        rf_out_phase,
    output real        nf_db,
    output logic [4:0] code,
    output logic       half,
    output logic       cal_done,
    output logic       range_end,
    output logic [4:0] cal_code,
    output logic [3:0] status,
    output real        replica_current
);

    // calibration logic
    logic cmp_clk;
    logic dec = 1'b0;

    cal_sar cal (
        .clk          (clk),
        .rst_n        (rst_n),
        .dec          (dec),
        .cal_start    (cal_start),
        .override     (override),
        .override_code(override_code),
        .override_half(override_half),
        .code         (code),
        .half         (half),
        .cmp_clk      (cmp_clk),
        .cal_done     (cal_done),
        .range_end    (range_end),
        .cal_code     (cal_code),
        .status       (status)
    );

    // bias DAC and replica
    real dac_current;

    assign dac_current = DAC_BASE_CURRENT + DAC_UNIT_CURRENT * (real'(code) + (half ? 0.5 : 0.0));
    assign replica_current = REPLICA_RATIO * dac_current;

    // comparator
    // The StrongARM's tail is clocked by cmp_clk, so it decides as cmp_clk rises and its
    // latch holds dec until the next rise.
    always @(posedge cmp_clk) dec <= (replica_current < iref);

    // gain path
    localparam real GAIN = 10.0 ** (GAIN_DB / 20.0);

    assign rf_out_amp = GAIN * rf_in_amp / $sqrt(1.0 + (GAIN * rf_in_amp / OUTPUT_SATURATION) ** 2);
    assign rf_out_phase = rf_in_phase + PHASE_DEG;
    assign nf_db = NOISE_FIGURE_DB;

endmodule
