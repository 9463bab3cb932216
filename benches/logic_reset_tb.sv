`timescale 1ns/1ps

// Reset test of cal_sar: no output may be X or Z once reset is asserted
module logic_reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       dec = 1'bx;
    logic       cal_start = 1'bx;
    logic       override = 1'bx;
    logic [4:0] override_code = 5'bxxxxx;
    logic       override_half = 1'bx;

    logic [4:0] code;
    logic       half;
    logic       cmp_clk;
    logic       cal_done;
    logic       range_end;
    logic [4:0] cal_code;
    logic [3:0] status;

    cal_sar dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // every output bit, in one vector
    wire [18:0] outputs = {code, half, cmp_clk, cal_done, range_end, cal_code, status};

    int reset_unknowns = 0;
    int failures = 0;
    bit checking = 1'b0;
    bit [18:0] unknown_bits;

    // Each output bit that is X or Z at any time in a window counts once per window.
    always @(outputs or checking) begin
        if (checking) begin
            for (int bit_index = 0; bit_index < 19; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown_bits[bit_index] = 1'b1;
        end
    end

    always @(posedge clk) begin
        #0.5;
        if (checking)
            for (int bit_index = 0; bit_index < 19; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown_bits[bit_index] = 1'b1;
    end

    task automatic close_window(input string what);
        checking = 1'b0;
        if (unknown_bits != '0) begin
            $display("unknown outputs %s: %b (code half cmp_clk cal_done range_end cal_code status)",
                     what, unknown_bits);
            reset_unknowns += $countones(unknown_bits);
        end
        unknown_bits = '0;
    endtask

    task automatic open_window();
        unknown_bits = '0;
        checking = 1'b1;
    endtask

    // The other inputs are unknown while reset is asserted and driven from its release.
    task automatic drive_inputs();
        dec = 1'b0;
        cal_start = 1'b0;
        override = 1'b0;
        override_code = 5'b00000;
        override_half = 1'b0;
    endtask

    task automatic unknown_inputs();
        dec = 1'bx;
        cal_start = 1'bx;
        override = 1'bx;
        override_code = 5'bxxxxx;
        override_half = 1'bx;
    endtask

    // reset asserted at a phase, held, released at another phase, then a few cycles run
    task automatic reset_case(input real assert_phase, input int held_cycles, input real release_phase,
                              input string what);
        @(posedge clk);
        #(assert_phase);
        rst_n = 1'b0;
        unknown_inputs();
        #0.1;
        open_window();
        repeat (held_cycles) @(posedge clk);
        #(release_phase);
        if (outputs !== '0) begin
            $display("outputs %b under reset, %s", outputs, what);
            failures++;
        end
        drive_inputs();
        rst_n = 1'b1;
        repeat (12) @(posedge clk);
        close_window(what);
    endtask

    initial begin
        // power-up: every register unknown, reset asserted at 3 ns
        #3;
        rst_n = 1'b0;
        #0.1;
        open_window();
        repeat (3) @(posedge clk);
        #7;
        if (outputs !== '0) begin
            $display("outputs %b under reset after power-up", outputs);
            failures++;
        end
        drive_inputs();
        rst_n = 1'b1;
        repeat (12) @(posedge clk);
        close_window("after power-up");

        // reset at several phases and lengths, during and after a search
        reset_case(0.05, 1, 0.05, "asserted just after a rising edge, one cycle");
        reset_case(9.95, 2, 19.95, "asserted just before a falling edge, released just before a rising edge");
        reset_case(10.05, 3, 10.0, "asserted just after a falling edge, released on a falling edge");
        reset_case(19.9, 1, 0.0, "asserted just before a rising edge, released on a rising edge");
        reset_case(5.0, 5, 15.0, "asserted with clk high, released with clk low");
        repeat (40) @(posedge clk);
        reset_case(13.0, 2, 3.0, "asserted after cal_done");

        // reset asserted with no clock edge before the check
        rst_n = 1'b0;
        #0.1;
        if (outputs !== '0) begin
            $display("outputs %b not cleared without a clock edge", outputs);
            failures++;
        end

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
