`timescale 1ns/1ps

// quolna_model at one corner: a calibration, then an input power sweep at 60 GHz
module model_tb;

    localparam real PERIOD = 20.0;
    localparam int TIMEOUT_CYCLES = 100;
    localparam real SMALL_AMPLITUDE = 1e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        iref = 0.0;
    real        rf_in_amp = 0.0;
    real        rf_in_phase = 0.0;
    real        rf_out_amp;
    real        rf_out_phase;
    real        nf_db;
    logic [4:0] code;
    logic       half;
    logic       cal_done;
    logic       range_end;
    real        replica_current;

    // MODEL_DEFAULTS leaves every parameter at the module's default, as a chip bench would
`ifdef MODEL_DEFAULTS
    quolna_model dut (
`else
    quolna_model #(
`include "model_params.svh"
    ) dut (
`endif
        .clk            (clk),
        .rst_n          (rst_n),
        .cal_start      (1'b0),
        .override       (1'b0),
        .override_code  (5'b00000),
        .override_half  (1'b0),
        .iref           (iref),
        .rf_in_amp      (rf_in_amp),
        .rf_in_phase    (rf_in_phase),
        .rf_out_amp     (rf_out_amp),
        .rf_out_phase   (rf_out_phase),
        .nf_db          (nf_db),
        .code           (code),
        .half           (half),
        .cal_done       (cal_done),
        .range_end      (range_end),
        .cal_code       (),
        .status         (),
        .replica_current(replica_current)
    );

    always #(PERIOD / 2) clk = ~clk;

    string sweep_file;
    int    sweep;
    int    cycles;
    real   amplitude;

    initial begin
        if (!$value$plusargs("reference=%f", iref)) $fatal(1, "no +reference");
        if (!$value$plusargs("sweep=%s", sweep_file)) $fatal(1, "no +sweep");

        // calibration
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        $display("model_cal_done = %0d", cal_done);
        $display("model_cal_cycles = %0d", cycles);
        $display("model_code = %0d", code);
        $display("model_half = %0d", half);
        $display("model_range_end = %0d", range_end);
        $display("model_replica_ma = %.6f", replica_current * 1e3);

        // small-signal gain and noise figure
        rf_in_amp = SMALL_AMPLITUDE;
        #1;
        $display("model_s21_db = %.6f", 20.0 * $log10(rf_out_amp / rf_in_amp));
        $display("model_s21_phase_deg = %.4f", rf_out_phase);
        $display("model_nf_db = %.6f", nf_db);

        // input power sweep, amplitudes in V across 50 ohm
        sweep = $fopen(sweep_file, "r");
        if (sweep == 0) $fatal(1, "cannot read %s", sweep_file);
        while ($fscanf(sweep, "%f\n", amplitude) == 1) begin
            rf_in_amp = amplitude;
            #1;
            $display("point %.9e %.9e", rf_in_amp, rf_out_amp);
        end
        $fclose(sweep);
        $finish;
    end

endmodule
