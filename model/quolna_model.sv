`timescale 1ns/1ps

// Real-number model of Quolna for chip-level simulation of the receive path. A behavioural
// bias DAC, replica and comparator close the loop through the chip's own cal_sar, so code,
// half, cal_done and range_end follow the RTL. The calibrated replica current sets each
// stage's admittances at 60 GHz, which are chained with the transformers' two-ports into
// the S21 and the Friis noise figure, and a Rapp law compresses each stage.
module quolna_model #(
    // Defaults are the block figures of the model bench at typ, rounded. The bench writes
    // every corner's own into model_params.svh.
    // bias DAC, replica and stage currents (A)
    parameter real DAC_BASE_CURRENT = 1.0999e-3,
    parameter real DAC_BIT0_CURRENT = 68.03e-6,
    parameter real DAC_BIT1_CURRENT = 136.0e-6,
    parameter real DAC_BIT2_CURRENT = 271.74e-6,
    parameter real DAC_BIT3_CURRENT = 542.49e-6,
    parameter real DAC_BIT4_CURRENT = 1081.12e-6,
    parameter real DAC_HALF_CURRENT = 34.02e-6,
    parameter real REPLICA_SLOPE = 0.9597,
    parameter real REPLICA_OFFSET = 29.64e-6,
    parameter int  REPLICA_EMITTERS = 2,
    parameter int  STAGE1_EMITTERS = 4,
    parameter int  STAGE2_EMITTERS = 2,
    parameter real STAGE1_RATIO = 1.0678,
    parameter real STAGE2_RATIO = 1.0858,

    // stage admittances (S) at two collector currents (A)
    parameter real STAGE1_CURRENT_LOW = 3.9842e-3,
    parameter real STAGE1_CURRENT_HIGH = 4.6846e-3,
    parameter real STAGE1_LOW_Y11_RE = 5.3142e-03,  parameter real STAGE1_LOW_Y11_IM = 8.8664e-03,
    parameter real STAGE1_LOW_Y12_RE = -1.6522e-04, parameter real STAGE1_LOW_Y12_IM = -2.6121e-03,
    parameter real STAGE1_LOW_Y21_RE = 2.7716e-02,  parameter real STAGE1_LOW_Y21_IM = -3.6547e-02,
    parameter real STAGE1_LOW_Y22_RE = 1.2415e-03,  parameter real STAGE1_LOW_Y22_IM = 6.4832e-03,
    parameter real STAGE1_HIGH_Y11_RE = 5.4886e-03,  parameter real STAGE1_HIGH_Y11_IM = 8.7451e-03,
    parameter real STAGE1_HIGH_Y12_RE = -1.6199e-04, parameter real STAGE1_HIGH_Y12_IM = -2.6179e-03,
    parameter real STAGE1_HIGH_Y21_RE = 2.7766e-02,  parameter real STAGE1_HIGH_Y21_IM = -3.8648e-02,
    parameter real STAGE1_HIGH_Y22_RE = 1.2808e-03,  parameter real STAGE1_HIGH_Y22_IM = 6.4766e-03,
    parameter real STAGE2_CURRENT_LOW = 2.0222e-3,
    parameter real STAGE2_CURRENT_HIGH = 2.3814e-3,
    parameter real STAGE2_LOW_Y11_RE = 1.8147e-03,  parameter real STAGE2_LOW_Y11_IM = 8.2966e-03,
    parameter real STAGE2_LOW_Y12_RE = -6.5459e-04, parameter real STAGE2_LOW_Y12_IM = -1.3402e-03,
    parameter real STAGE2_LOW_Y21_RE = 2.8675e-02,  parameter real STAGE2_LOW_Y21_IM = -1.0051e-02,
    parameter real STAGE2_LOW_Y22_RE = 3.3716e-03,  parameter real STAGE2_LOW_Y22_IM = 8.1442e-03,
    parameter real STAGE2_HIGH_Y11_RE = 1.8946e-03,  parameter real STAGE2_HIGH_Y11_IM = 8.4817e-03,
    parameter real STAGE2_HIGH_Y12_RE = -6.5796e-04, parameter real STAGE2_HIGH_Y12_IM = -1.3423e-03,
    parameter real STAGE2_HIGH_Y21_RE = 3.0761e-02,  parameter real STAGE2_HIGH_Y21_IM = -1.0806e-02,
    parameter real STAGE2_HIGH_Y22_RE = 3.3890e-03,  parameter real STAGE2_HIGH_Y22_IM = 8.1853e-03,

    // transformer admittances (S), trims included
    parameter real INPUT_Y11_RE = 3.2765e-02,  parameter real INPUT_Y11_IM = -1.2914e-02,
    parameter real INPUT_Y12_RE = -3.1655e-02, parameter real INPUT_Y12_IM = 1.1473e-02,
    parameter real INPUT_Y21_RE = -3.1655e-02, parameter real INPUT_Y21_IM = 1.1473e-02,
    parameter real INPUT_Y22_RE = 3.1863e-02,  parameter real INPUT_Y22_IM = -1.8890e-02,
    parameter real INTERSTAGE_Y11_RE = 4.0488e-03,  parameter real INTERSTAGE_Y11_IM = -1.7737e-02,
    parameter real INTERSTAGE_Y12_RE = -3.3149e-03, parameter real INTERSTAGE_Y12_IM = 9.6077e-03,
    parameter real INTERSTAGE_Y21_RE = -3.3149e-03, parameter real INTERSTAGE_Y21_IM = 9.6077e-03,
    parameter real INTERSTAGE_Y22_RE = 3.9812e-03,  parameter real INTERSTAGE_Y22_IM = -1.7949e-02,
    parameter real OUTPUT_Y11_RE = 3.2763e-02,  parameter real OUTPUT_Y11_IM = -1.9424e-02,
    parameter real OUTPUT_Y12_RE = -3.1655e-02, parameter real OUTPUT_Y12_IM = 1.1473e-02,
    parameter real OUTPUT_Y21_RE = -3.1655e-02, parameter real OUTPUT_Y21_IM = 1.1473e-02,
    parameter real OUTPUT_Y22_RE = 3.1864e-02,  parameter real OUTPUT_Y22_IM = -1.3620e-02,

    // stage noise factors at the two currents, each at the source impedance it sees
    parameter real STAGE1_NOISE_FACTOR_LOW = 1.7414,
    parameter real STAGE1_NOISE_FACTOR_HIGH = 1.7443,
    parameter real STAGE2_NOISE_FACTOR_LOW = 2.4435,
    parameter real STAGE2_NOISE_FACTOR_HIGH = 2.4443,
    parameter real TEMPERATURE = 27.0,

    // compression, a Rapp law on each stage's output amplitude (V), stage 1 at c1 and
    // stage 2 at rf_out into 50 ohm
    parameter real STAGE1_SATURATION = 1.179,
    parameter real STAGE1_SMOOTHNESS = 2.076,
    parameter real STAGE2_SATURATION = 0.4910,
    parameter real STAGE2_SMOOTHNESS = 0.7830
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

    localparam real Z0 = 50.0;
    localparam real T0 = 290.0;
    localparam real PI = 3.14159265358979;

    // complex numbers and chain matrices
    // Icarus has no unpacked structs, so a complex number is the bits of its real and
    // imaginary parts side by side, and a chain matrix is A, B, C and D side by side.
    typedef logic [127:0] complex_t;
    typedef logic [511:0] chain_t;

    function automatic complex_t cplx(input real re, input real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    function automatic real re(input complex_t z);
        return $bitstoreal(z[127:64]);
    endfunction

    function automatic real im(input complex_t z);
        return $bitstoreal(z[63:0]);
    endfunction

    function automatic complex_t add(input complex_t a, input complex_t b);
        return cplx(re(a) + re(b), im(a) + im(b));
    endfunction

    function automatic complex_t sub(input complex_t a, input complex_t b);
        return cplx(re(a) - re(b), im(a) - im(b));
    endfunction

    function automatic complex_t mul(input complex_t a, input complex_t b);
        return cplx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
    endfunction

    function automatic complex_t div(input complex_t a, input complex_t b);
        real norm;
        norm = re(b) * re(b) + im(b) * im(b);
        return cplx((re(a) * re(b) + im(a) * im(b)) / norm, (im(a) * re(b) - re(a) * im(b)) / norm);
    endfunction

    function automatic real magnitude(input complex_t z);
        return $sqrt(re(z) * re(z) + im(z) * im(z));
    endfunction

    function automatic complex_t blend(input complex_t low, input complex_t high, input real weight);
        return cplx(re(low) + weight * (re(high) - re(low)), im(low) + weight * (im(high) - im(low)));
    endfunction

    function automatic complex_t a_of(input chain_t m); return m[511:384]; endfunction
    function automatic complex_t b_of(input chain_t m); return m[383:256]; endfunction
    function automatic complex_t c_of(input chain_t m); return m[255:128]; endfunction
    function automatic complex_t d_of(input chain_t m); return m[127:0];   endfunction

    // A = -y22/y21, B = -1/y21, C = -det(Y)/y21, D = -y11/y21
    function automatic chain_t from_admittance(input complex_t y11, input complex_t y12,
                                              input complex_t y21, input complex_t y22);
        complex_t minus_y21;
        minus_y21 = cplx(-re(y21), -im(y21));
        return {div(y22, minus_y21), div(cplx(1.0, 0.0), minus_y21),
                div(sub(mul(y11, y22), mul(y12, y21)), minus_y21), div(y11, minus_y21)};
    endfunction

    function automatic chain_t cascade(input chain_t x, input chain_t y);
        return {add(mul(a_of(x), a_of(y)), mul(b_of(x), c_of(y))),
                add(mul(a_of(x), b_of(y)), mul(b_of(x), d_of(y))),
                add(mul(c_of(x), a_of(y)), mul(d_of(x), c_of(y))),
                add(mul(c_of(x), b_of(y)), mul(d_of(x), d_of(y)))};
    endfunction

    // S21 = 2 / (A + B/Z0 + C Z0 + D)
    function automatic complex_t transmission(input chain_t m);
        complex_t sum;
        sum = add(add(a_of(m), mul(b_of(m), cplx(1.0 / Z0, 0.0))),
                  add(mul(c_of(m), cplx(Z0, 0.0)), d_of(m)));
        return div(cplx(2.0, 0.0), sum);
    endfunction

    // Zout = (B + D Zs) / (A + C Zs)
    function automatic complex_t output_impedance(input chain_t m, input complex_t source);
        return div(add(b_of(m), mul(d_of(m), source)), add(a_of(m), mul(c_of(m), source)));
    endfunction

    // Gav = Re(Zs) / (|A + C Zs|^2 Re(Zout))
    function automatic real available_gain(input chain_t m, input complex_t source);
        real open_circuit;
        open_circuit = magnitude(add(a_of(m), mul(c_of(m), source)));
        return re(source) / (open_circuit * open_circuit * re(output_impedance(m, source)));
    endfunction

    // a passive block at the die temperature
    function automatic real passive_noise_factor(input real gain);
        return 1.0 + (TEMPERATURE + 273.15) / T0 * (1.0 / gain - 1.0);
    endfunction

    // Rapp law, output over linear amplitude
    function automatic real rapp_factor(input real linear, input real saturation, input real smoothness);
        return 1.0 / (1.0 + (linear / saturation) ** (2.0 * smoothness)) ** (0.5 / smoothness);
    endfunction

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

    assign dac_current = DAC_BASE_CURRENT
        + (code[0] ? DAC_BIT0_CURRENT : 0.0) + (code[1] ? DAC_BIT1_CURRENT : 0.0)
        + (code[2] ? DAC_BIT2_CURRENT : 0.0) + (code[3] ? DAC_BIT3_CURRENT : 0.0)
        + (code[4] ? DAC_BIT4_CURRENT : 0.0) + (half ? DAC_HALF_CURRENT : 0.0);

    assign replica_current = REPLICA_SLOPE * dac_current + REPLICA_OFFSET;

    // comparator
    // The StrongARM's tail is clocked by cmp_clk, so it decides as cmp_clk rises, half a
    // clock cycle before cal_sar samples dec, and its latch holds dec until the next rise.
    always @(posedge cmp_clk) dec <= (replica_current < iref);

    // stage currents
    real stage1_current;
    real stage2_current;

    assign stage1_current = STAGE1_RATIO * STAGE1_EMITTERS * replica_current / REPLICA_EMITTERS;
    assign stage2_current = STAGE2_RATIO * STAGE2_EMITTERS * replica_current / REPLICA_EMITTERS;

    // stage admittances, linear in the collector current and so in gm
    real stage1_weight;
    real stage2_weight;
    chain_t stage1;
    chain_t stage2;

    assign stage1_weight = (stage1_current - STAGE1_CURRENT_LOW) / (STAGE1_CURRENT_HIGH - STAGE1_CURRENT_LOW);
    assign stage2_weight = (stage2_current - STAGE2_CURRENT_LOW) / (STAGE2_CURRENT_HIGH - STAGE2_CURRENT_LOW);

    assign stage1 = from_admittance(
        blend(cplx(STAGE1_LOW_Y11_RE, STAGE1_LOW_Y11_IM), cplx(STAGE1_HIGH_Y11_RE, STAGE1_HIGH_Y11_IM), stage1_weight),
        blend(cplx(STAGE1_LOW_Y12_RE, STAGE1_LOW_Y12_IM), cplx(STAGE1_HIGH_Y12_RE, STAGE1_HIGH_Y12_IM), stage1_weight),
        blend(cplx(STAGE1_LOW_Y21_RE, STAGE1_LOW_Y21_IM), cplx(STAGE1_HIGH_Y21_RE, STAGE1_HIGH_Y21_IM), stage1_weight),
        blend(cplx(STAGE1_LOW_Y22_RE, STAGE1_LOW_Y22_IM), cplx(STAGE1_HIGH_Y22_RE, STAGE1_HIGH_Y22_IM), stage1_weight));

    assign stage2 = from_admittance(
        blend(cplx(STAGE2_LOW_Y11_RE, STAGE2_LOW_Y11_IM), cplx(STAGE2_HIGH_Y11_RE, STAGE2_HIGH_Y11_IM), stage2_weight),
        blend(cplx(STAGE2_LOW_Y12_RE, STAGE2_LOW_Y12_IM), cplx(STAGE2_HIGH_Y12_RE, STAGE2_HIGH_Y12_IM), stage2_weight),
        blend(cplx(STAGE2_LOW_Y21_RE, STAGE2_LOW_Y21_IM), cplx(STAGE2_HIGH_Y21_RE, STAGE2_HIGH_Y21_IM), stage2_weight),
        blend(cplx(STAGE2_LOW_Y22_RE, STAGE2_LOW_Y22_IM), cplx(STAGE2_HIGH_Y22_RE, STAGE2_HIGH_Y22_IM), stage2_weight));

    // transformers
    chain_t input_transformer;
    chain_t interstage;
    chain_t output_transformer;

    assign input_transformer = from_admittance(
        cplx(INPUT_Y11_RE, INPUT_Y11_IM), cplx(INPUT_Y12_RE, INPUT_Y12_IM),
        cplx(INPUT_Y21_RE, INPUT_Y21_IM), cplx(INPUT_Y22_RE, INPUT_Y22_IM));
    assign interstage = from_admittance(
        cplx(INTERSTAGE_Y11_RE, INTERSTAGE_Y11_IM), cplx(INTERSTAGE_Y12_RE, INTERSTAGE_Y12_IM),
        cplx(INTERSTAGE_Y21_RE, INTERSTAGE_Y21_IM), cplx(INTERSTAGE_Y22_RE, INTERSTAGE_Y22_IM));
    assign output_transformer = from_admittance(
        cplx(OUTPUT_Y11_RE, OUTPUT_Y11_IM), cplx(OUTPUT_Y12_RE, OUTPUT_Y12_IM),
        cplx(OUTPUT_Y21_RE, OUTPUT_Y21_IM), cplx(OUTPUT_Y22_RE, OUTPUT_Y22_IM));

    // small-signal S21
    chain_t amplifier;
    complex_t s21;

    assign amplifier = cascade(cascade(cascade(cascade(input_transformer, stage1), interstage), stage2), output_transformer);
    assign s21 = transmission(amplifier);

    // noise figure by Friis, each block at the source impedance of the blocks ahead of it
    complex_t source_stage1;
    complex_t source_interstage;
    complex_t source_stage2;
    complex_t source_output;
    real gain_input;
    real gain_stage1;
    real gain_interstage;
    real gain_stage2;
    real noise_factor;

    assign source_stage1 = output_impedance(input_transformer, cplx(Z0, 0.0));
    assign source_interstage = output_impedance(stage1, source_stage1);
    assign source_stage2 = output_impedance(interstage, source_interstage);
    assign source_output = output_impedance(stage2, source_stage2);

    assign gain_input = available_gain(input_transformer, cplx(Z0, 0.0));
    assign gain_stage1 = available_gain(stage1, source_stage1);
    assign gain_interstage = available_gain(interstage, source_interstage);
    assign gain_stage2 = available_gain(stage2, source_stage2);

    assign noise_factor = passive_noise_factor(gain_input)
        + (STAGE1_NOISE_FACTOR_LOW + stage1_weight * (STAGE1_NOISE_FACTOR_HIGH - STAGE1_NOISE_FACTOR_LOW) - 1.0)
          / gain_input
        + (passive_noise_factor(gain_interstage) - 1.0) / (gain_input * gain_stage1)
        + (STAGE2_NOISE_FACTOR_LOW + stage2_weight * (STAGE2_NOISE_FACTOR_HIGH - STAGE2_NOISE_FACTOR_LOW) - 1.0)
          / (gain_input * gain_stage1 * gain_interstage)
        + (passive_noise_factor(available_gain(output_transformer, source_output)) - 1.0)
          / (gain_input * gain_stage1 * gain_interstage * gain_stage2);

    assign nf_db = 10.0 * $log10(noise_factor);

    // stage 1 into the rest of the chain, V2 / Es = ZL / (A ZL + B + Zs (C ZL + D))
    chain_t front;
    chain_t back;
    complex_t stage1_load;
    complex_t stage1_transfer;

    assign front = cascade(input_transformer, stage1);
    assign back = cascade(cascade(interstage, stage2), output_transformer);
    assign stage1_load = div(add(mul(a_of(back), cplx(Z0, 0.0)), b_of(back)),
                             add(mul(c_of(back), cplx(Z0, 0.0)), d_of(back)));
    assign stage1_transfer = div(stage1_load,
        add(add(mul(a_of(front), stage1_load), b_of(front)),
            mul(cplx(Z0, 0.0), add(mul(c_of(front), stage1_load), d_of(front)))));

    // output with compression
    // The source's open-circuit voltage is twice rf_in_amp. Stage 1's compression scales
    // the drive of stage 2, which compresses in turn.
    real stage1_amplitude;
    real linear_amplitude;
    real phase;

    // An unknown code or half unit (no clock, no reset) gives no output, so that a chip
    // bench sees the dead bias rather than the gain of code 0.
    logic bias_known;

    assign bias_known = !$isunknown({code, half});
    assign stage1_amplitude = 2.0 * magnitude(stage1_transfer) * rf_in_amp;
    assign linear_amplitude = bias_known
        ? magnitude(s21) * rf_in_amp * rapp_factor(stage1_amplitude, STAGE1_SATURATION, STAGE1_SMOOTHNESS) : 0.0;
    assign rf_out_amp = linear_amplitude * rapp_factor(linear_amplitude, STAGE2_SATURATION, STAGE2_SMOOTHNESS);
    assign phase = rf_in_phase + $atan2(im(s21), re(s21)) * 180.0 / PI;
    assign rf_out_phase = phase > 180.0 ? phase - 360.0 : (phase <= -180.0 ? phase + 360.0 : phase);

endmodule
