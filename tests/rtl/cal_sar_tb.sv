`timescale 1ns/1ps

module cal_sar_tb;

    parameter int CYCLES_PER_BIT = 4;
    parameter int HOLD_OFF_CYCLES = 4;
    parameter int RANDOM_CASES = 300;
    parameter int SEED = 1;

    localparam real PERIOD = 20.0;
    localparam int EXPECTED_CYCLES = 2 + HOLD_OFF_CYCLES + 6 * CYCLES_PER_BIT;
    localparam int TIMEOUT_CYCLES = EXPECTED_CYCLES + 20;

    // The comparator sees the code three quarters of a bit late, like a slow bias line.
    localparam real SETTLE = 0.75 * CYCLES_PER_BIT * PERIOD;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec = 1'b0;
    logic       cal_start = 1'b0;
    logic       override = 1'b0;
    logic [4:0] override_code = 5'b00000;
    logic       override_half = 1'b0;
    logic [4:0] code;
    logic       half;
    logic       cmp_clk;
    logic       cal_done;
    logic       range_end;
    logic [4:0] cal_code;
    logic [3:0] status;

    cal_sar #(
        .CYCLES_PER_BIT (CYCLES_PER_BIT),
        .HOLD_OFF_CYCLES(HOLD_OFF_CYCLES)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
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

    // behavioural comparator
    // DAC level and reference are counted in quarter units. The reference is odd,
    // a quarter unit from a code or from a code with the half unit, so there are no ties.
    int reference_quarters = 0;
    int settled_level = 0;

    always @(code or half) settled_level <= #(SETTLE) 4 * int'(code) + 2 * int'(half);

    always @(posedge cmp_clk) dec <= (settled_level < reference_quarters);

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

    bit   half_before = 1'b0;
    bit   done_before = 1'b0;

    always @(posedge clk) begin
        half_before = half;
        done_before = cal_done;
        if (counting) begin
            edges_since_release++;
            #1;
            if (half && !half_before && half_edge < 0) half_edge = edges_since_release;
            if (cal_done && !done_before && done_edge < 0) done_edge = edges_since_release;
            if (range_end && !cal_done) range_end_early++;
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

    always @(clk or code or half or cmp_clk or cal_done or range_end or cal_code or status) begin
        if (checking_unknown && ^{code, half, cmp_clk, cal_done, range_end, cal_code, status} === 1'bx) begin
            $display("  unknown output %b %b %b %b %b %b %b at %0t",
                     code, half, cmp_clk, cal_done, range_end, cal_code, status, $time);
            errors++;
        end
    end

    // readback follows the DAC code and the flags
    always @(negedge clk) begin
        if (checking_unknown && (cal_code !== code || status[1:0] !== {range_end, cal_done})) begin
            $display("  readback %b %b against code %b, range_end %b, cal_done %b at %0t",
                     cal_code, status, code, range_end, cal_done, $time);
            errors++;
        end
        if (checking_unknown && cal_done && status[3:2] !== 2'b00) begin
            $display("  status %b after cal_done at %0t", status, $time);
            errors++;
        end
    end

    task automatic check_cleared(input string when);
        if (code !== 5'b00000 || half !== 1'b0 || cal_done !== 1'b0 || cmp_clk !== 1'b0
            || range_end !== 1'b0 || cal_code !== 5'b00000 || status !== 4'b0000) begin
            $display("  outputs not cleared %s: %b %b %b %b %b %b %b",
                     when, code, half, cal_done, cmp_clk, range_end, cal_code, status);
            errors++;
        end
    endtask

    // expected result for a reference in quarter units, the half unit being two quarters
    function automatic int code_for(input int reference);
        return reference < 0 ? 0 : (reference / 4 > 31 ? 31 : reference / 4);
    endfunction

    function automatic bit range_end_for(input int reference);
        return (code_for(reference) == 31 && reference > 4 * 31 + 2)
            || (code_for(reference) == 0 && reference < 2);
    endfunction

    // one calibration from a release at a random clock phase
    // The reference is given in quarter units and must be odd.
    task automatic run_case(input int reference, input int abort_cycle, output bit ok);
        int  errors_before;
        int  expected_code;
        bit  expected_end;
        real phase;

        errors_before = errors;
        expected_code = code_for(reference);
        expected_end = range_end_for(reference);
        reference_quarters = reference;

        // Outputs of the last case must clear within a nanosecond, without a clock edge.
        rst_n = 1'b0;
        #1;
        if (checking_unknown) check_cleared("at once by reset");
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
            #1;
            check_cleared("at once by a reset during the search");
            #(PERIOD * (1 + $urandom % 3));
            check_cleared("by reset");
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
        if (half_edge != EXPECTED_CYCLES - CYCLES_PER_BIT) begin
            $display("  half rose after %0d cycles, expected %0d", half_edge,
                     EXPECTED_CYCLES - CYCLES_PER_BIT);
            errors++;
        end
        if (code !== expected_code[4:0]) begin
            $display("  final code %0d, expected %0d for %0d quarter units",
                     code, expected_code, reference);
            errors++;
        end
        if (range_end !== expected_end) begin
            $display("  range_end %b at code %0d, expected %b", range_end, code, expected_end);
            errors++;
        end
        if (range_end_early != 0) begin
            $display("  range_end rose before cal_done");
            errors++;
        end
        if (strobes != 6 * CYCLES_PER_BIT || strobes_after_done != 0) begin
            $display("  %0d comparator strobes (%0d after cal_done), expected %0d",
                     strobes, strobes_after_done, 6 * CYCLES_PER_BIT);
            errors++;
        end

        ok = (errors == errors_before);
    endtask

    // A calibration restarted by cal_start, or by the release of override, takes one
    // cycle more than one from reset, because the request passes a synchroniser and
    // an edge detector.
    task automatic run_restart(input int first_reference, input int reference,
                               input bit by_override, input int after_cycles, output bit ok);
        int  errors_before;
        int  expected_code;
        bit  expected_end;
        real phase;

        errors_before = errors;
        expected_code = code_for(reference);
        expected_end = range_end_for(reference);
        reference_quarters = first_reference;

        rst_n = 1'b0;
        #1;
        check_cleared("at once by reset");
        phase = 1.0 + ($urandom % 1800) / 100.0;
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        repeat (after_cycles) @(posedge clk);
        #(phase);

        if (by_override) begin
            override_code = 5'($urandom);
            override_half = 1'($urandom);
            override = 1'b1;
            repeat (3) @(posedge clk);
            #1;
            if (code !== override_code || half !== override_half || status !== 4'b1000) begin
                $display("  override gave code %b half %b status %b, expected %b %b 1000",
                         code, half, status, override_code, override_half);
                errors++;
            end
            strobes = 0;
            repeat (2 * CYCLES_PER_BIT) @(posedge clk);
            if (strobes != 0) begin
                $display("  %0d comparator strobes under override", strobes);
                errors++;
            end
            #(phase - 1);
            reference_quarters = reference;
            override = 1'b0;
        end else begin
            reference_quarters = reference;
            cal_start = 1'b1;
        end

        edges_since_release = 0;
        half_edge = -1;
        done_edge = -1;
        strobes_after_done = 0;
        range_end_early = 0;
        counting = 1'b1;

        for (int cycle = 0; cycle < TIMEOUT_CYCLES && (cycle < 3 || done_edge < 0); cycle++) begin
            @(posedge clk);
            // a calibration that ends while the request is still in the synchroniser
            if (cycle == 2) begin
                cal_start = 1'b0;
                done_edge = -1;
                half_edge = -1;
            end
            if (cycle == 4 && status[2] !== 1'b1) begin
                #1;
                $display("  status %b during the search, busy expected", status);
                errors++;
            end
        end
        repeat (4) @(posedge clk);
        counting = 1'b0;

        if (done_edge != EXPECTED_CYCLES + 1) begin
            $display("  cal_done %0d cycles after the restart, expected %0d", done_edge,
                     EXPECTED_CYCLES + 1);
            errors++;
        end
        if (code !== expected_code[4:0] || range_end !== expected_end) begin
            $display("  final code %0d range_end %b, expected %0d %b for %0d quarter units",
                     code, range_end, expected_code, expected_end, reference);
            errors++;
        end
        if (strobes_after_done != 0) begin
            $display("  %0d comparator strobes after cal_done", strobes_after_done);
            errors++;
        end

        ok = (errors == errors_before);
    endtask

    int passed = 0;
    int failed = 0;

    task automatic tally(input bit ok, input string name);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    initial begin
        bit ok;
        int target;
        int reference;
        int abort_cycle;
        int seed_state;

        seed_state = SEED;
        void'($urandom(seed_state));
        #2;

        // every code once, and references beyond either end
        for (int index = -3; index < 35; index++) begin
            run_case(4 * index + 1, 0, ok);
            tally(ok, $sformatf("directed code %0d", index));
        end

        // either end of the range, just inside and just beyond the half unit
        run_case(4 * 31 + 1, 0, ok);
        tally(ok, "code 31 with the need inside the top, no flag");
        run_case(4 * 31 + 3, 0, ok);
        tally(ok, "code 31 with the need beyond the top, flag");
        run_case(4 * 0 + 3, 0, ok);
        tally(ok, "code 0 with the need inside the bottom, no flag");
        run_case(4 * 0 + 1, 0, ok);
        tally(ok, "code 0 with the need beyond the bottom, flag");

        // a flagged run, then a reset in the middle of the next search
        run_case(4 * 40 + 1, 0, ok);
        tally(ok, "overflow before a reset during the search");
        if (range_end !== 1'b1) begin
            $display("  range_end %b after the overflow", range_end);
            tally(1'b0, "flag set before the reset during the search");
        end
        run_case(4 * 12 + 3, 2 + HOLD_OFF_CYCLES + 2 * CYCLES_PER_BIT + 1, ok);
        tally(ok, "code 12 after the flagged run and a reset during its search");

        // restarts by cal_start and by the release of override, during the hold-off,
        // during the search and after cal_done
        for (int index = 0; index < 60; index++) begin
            target = int'($urandom % 36) - 2;
            reference = 4 * target + (($urandom % 2) ? 3 : 1);
            abort_cycle = 3 + $urandom % (EXPECTED_CYCLES + 4);
            run_restart(4 * int'($urandom % 32) + 1, reference, index % 2 == 1, abort_cycle, ok);
            tally(ok, $sformatf("restart %0d (override %0d) after %0d cycles, %0d quarter units",
                                index, index % 2, abort_cycle, reference));
        end

        // random references, every third one reset during its search
        for (int index = 0; index < RANDOM_CASES; index++) begin
            target = int'($urandom % 36) - 2;
            reference = 4 * target + (($urandom % 2) ? 3 : 1);
            abort_cycle = (index % 3 == 0) ? 3 + $urandom % (EXPECTED_CYCLES - 4) : 0;
            run_case(reference, abort_cycle, ok);
            tally(ok, $sformatf("random case %0d, %0d quarter units, reset after %0d cycles",
                                index, reference, abort_cycle));
        end

        $display("cal_sar CYCLES_PER_BIT=%0d HOLD_OFF_CYCLES=%0d", CYCLES_PER_BIT, HOLD_OFF_CYCLES);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
