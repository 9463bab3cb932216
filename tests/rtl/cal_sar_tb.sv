`timescale 1ns/1ps

module cal_sar_tb;

    parameter int CYCLES_PER_BIT = 4;
    parameter int HOLD_OFF_CYCLES = 4;
    parameter int RANDOM_CASES = 300;
    parameter int SEED = 1;

    localparam real PERIOD = 20.0;
    localparam int EXPECTED_CYCLES = 2 + HOLD_OFF_CYCLES + 5 * CYCLES_PER_BIT + 1;
    localparam int TIMEOUT_CYCLES = EXPECTED_CYCLES + 20;

    // The comparator sees the code three quarters of a bit late, like a slow bias line.
    localparam real SETTLE = 0.75 * CYCLES_PER_BIT * PERIOD;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec = 1'b0;
    logic [4:0] code;
    logic       half;
    logic       cmp_clk;
    logic       cal_done;
    logic       range_end;

    cal_sar #(
        .CYCLES_PER_BIT (CYCLES_PER_BIT),
        .HOLD_OFF_CYCLES(HOLD_OFF_CYCLES)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .dec      (dec),
        .code     (code),
        .half     (half),
        .cmp_clk  (cmp_clk),
        .cal_done (cal_done),
        .range_end(range_end)
    );

    always #(PERIOD / 2) clk = ~clk;

    // behavioural comparator
    // The reference sits half an LSB above a whole code, so there are no ties.
    // A target outside 0 to 31 puts it beyond an end of the range.
    int         reference_half_units = 0;
    logic [4:0] settled_code = 5'b00000;

    always @(code) settled_code <= #(SETTLE) code;

    always @(posedge cmp_clk) dec <= (2 * int'(settled_code) < reference_half_units);

    // monitors
    int   errors = 0;
    int   edges_since_release = 0;
    int   half_edge = -1;
    int   done_edge = -1;
    int   range_end_early = 0;
    int   strobes = 0;
    int   strobes_after_done = 0;
    bit   counting = 1'b0;
    bit   checking_unknown = 1'b0;
    realtime strobe_start;

    always @(posedge clk) begin
        if (counting) begin
            edges_since_release++;
            #1;
            if (half && half_edge < 0) half_edge = edges_since_release;
            if (cal_done && done_edge < 0) done_edge = edges_since_release;
            if (range_end && !half) range_end_early++;
        end
    end

    always @(posedge cmp_clk) begin
        strobes++;
        if (cal_done) strobes_after_done++;
        if (clk !== 1'b0) begin
            $display("  cmp_clk rose while clk was %b at %0t", clk, $time);
            errors++;
        end
        strobe_start = $realtime;
    end

    always @(negedge cmp_clk) begin
        if (rst_n && $realtime - strobe_start < PERIOD / 2 - 0.001) begin
            $display("  cmp_clk pulse of %0.3f ns at %0t", $realtime - strobe_start, $time);
            errors++;
        end
    end

    always @(clk or code or half or cmp_clk or cal_done or range_end) begin
        if (checking_unknown && ^{code, half, cmp_clk, cal_done, range_end} === 1'bx) begin
            $display("  unknown output %b %b %b %b %b at %0t", code, half, cmp_clk, cal_done, range_end, $time);
            errors++;
        end
    end

    // one calibration from a release at a random clock phase
    task automatic run_case(input int target, input int abort_cycle, output bit ok);
        int  errors_before;
        int  expected_code;
        bit  expected_end;
        real phase;

        errors_before = errors;
        expected_code = target < 0 ? 0 : (target > 31 ? 31 : target);
        expected_end = (expected_code == 0) || (expected_code == 31);
        reference_half_units = 2 * target + 1;

        rst_n = 1'b0;
        #1;
        checking_unknown = 1'b1;
        phase = 1.0 + ($urandom % 1800) / 100.0;
        @(posedge clk);
        #(phase);

        // reset in the middle of a search, then a clean run
        if (abort_cycle > 0) begin
            rst_n = 1'b1;
            repeat (abort_cycle) @(posedge clk);
            #(phase);
            rst_n = 1'b0;
            #(PERIOD * (1 + $urandom % 3));
            if (code !== 5'b00000 || half !== 1'b0 || cal_done !== 1'b0 || cmp_clk !== 1'b0
                || range_end !== 1'b0) begin
                $display("  outputs not cleared by reset: %b %b %b %b %b",
                         code, half, cal_done, cmp_clk, range_end);
                errors++;
            end
            @(posedge clk);
            #(phase);
        end

        edges_since_release = 0;
        half_edge = -1;
        done_edge = -1;
        strobes = 0;
        strobes_after_done = 0;
        range_end_early = 0;
        rst_n = 1'b1;
        counting = 1'b1;

        for (int cycle = 0; cycle < TIMEOUT_CYCLES && !cal_done; cycle++) @(posedge clk);
        repeat (4) @(posedge clk);
        counting = 1'b0;

        if (done_edge != EXPECTED_CYCLES) begin
            $display("  cal_done after %0d cycles, expected %0d", done_edge, EXPECTED_CYCLES);
            errors++;
        end
        if (half_edge != EXPECTED_CYCLES - 1) begin
            $display("  half rose after %0d cycles, expected %0d", half_edge, EXPECTED_CYCLES - 1);
            errors++;
        end
        if (code !== expected_code[4:0]) begin
            $display("  final code %0d, expected %0d", code, expected_code);
            errors++;
        end
        if (range_end !== expected_end) begin
            $display("  range_end %b at code %0d, expected %b", range_end, code, expected_end);
            errors++;
        end
        if (range_end_early != 0) begin
            $display("  range_end rose before the half unit");
            errors++;
        end
        if (strobes != 5 * CYCLES_PER_BIT || strobes_after_done != 0) begin
            $display("  %0d comparator strobes (%0d after cal_done), expected %0d",
                     strobes, strobes_after_done, 5 * CYCLES_PER_BIT);
            errors++;
        end

        ok = (errors == errors_before);
    endtask

    int passed = 0;
    int failed = 0;

    initial begin
        bit ok;
        int target;
        int abort_cycle;
        int seed_state;

        seed_state = SEED;
        void'($urandom(seed_state));
        #2;

        // every code once, and references beyond either end
        for (int index = -3; index < 35; index++) begin
            run_case(index, 0, ok);
            if (ok) passed++;
            else begin
                failed++;
                $display("FAIL directed code %0d", index);
            end
        end

        // random references, every third one reset during its search
        for (int index = 0; index < RANDOM_CASES; index++) begin
            target = int'($urandom % 36) - 2;
            abort_cycle = (index % 3 == 0) ? 3 + $urandom % (EXPECTED_CYCLES - 4) : 0;
            run_case(target, abort_cycle, ok);
            if (ok) passed++;
            else begin
                failed++;
                $display("FAIL random case %0d, code %0d, reset after %0d cycles",
                         index, target, abort_cycle);
            end
        end

        $display("cal_sar CYCLES_PER_BIT=%0d HOLD_OFF_CYCLES=%0d", CYCLES_PER_BIT, HOLD_OFF_CYCLES);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
