`timescale 1ns/1ps

// Self-checking bench of the calibration logic inside quolna_model
module logic_tb;

    parameter int SEED = 7;
    parameter int RANDOM_CASES = 40;

    localparam real PERIOD = 20.0;
    localparam int RESET_CYCLES = 30;
    localparam int RESTART_CYCLES = 31;
    localparam int TIMEOUT_CYCLES = 60;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_start = 1'b0;
    logic       override = 1'b0;
    logic [4:0] override_code = 5'b00000;
    logic       override_half = 1'b0;
    real        iref = 0.0;
    real        rf_in_amp = 1.0e-3;
    real        rf_in_phase = 0.0;

    real        rf_out_amp;
    real        rf_out_phase;
    real        nf_db;
    logic [4:0] code;
    logic       half;
    logic       cal_done;
    logic       range_end;
    logic [4:0] cal_code;
    logic [3:0] status;
    real        replica_current;

    quolna_model dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .cal_start      (cal_start),
        .override       (override),
        .override_code  (override_code),
        .override_half  (override_half),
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
        .cal_code       (cal_code),
        .status         (status),
        .replica_current(replica_current)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // DAC law as the model gives it
    // Every code is forced once with and without the half unit, and the replica
    // current read back. The expected results below come from this table, so the
    // bench holds for any DAC parameters that the model is given.
    real table_current[0:31][0:1];

    function automatic int expected_code(input real reference);
        int result = 0;
        for (int index = 0; index < 32; index++)
            if (table_current[index][0] < reference) result = index;
        return result;
    endfunction

    function automatic bit expected_end(input real reference);
        int result = expected_code(reference);
        return (result == 31 && table_current[31][1] < reference)
            || (result == 0 && !(table_current[0][1] < reference));
    endfunction

    // A reference half way between the code and the code with the half unit, so
    // the search has no ties.
    function automatic real reference_for(input int target, input bit above_half);
        if (target < 0)
            return table_current[0][0] - 0.5 * (table_current[0][1] - table_current[0][0]);
        if (target > 31)
            return table_current[31][1] + 0.5 * (table_current[31][1] - table_current[31][0]);
        if (above_half)
            return target < 31 ? 0.5 * (table_current[target][1] + table_current[target + 1][0])
                               : table_current[31][1] + 0.5 * (table_current[31][1] - table_current[31][0]);
        return 0.5 * (table_current[target][0] + table_current[target][1]);
    endfunction

    // monitors
    int  edges = 0;
    int  done_edge = -1;
    bit  done_before = 1'b0;
    bit  watching = 1'b0;
    bit  busy_seen = 1'b0;

    always @(posedge clk) begin
        done_before = cal_done;
        edges++;
        #1;
        // A calibration that ends while a restart request is still in the
        // synchroniser is not the one under test.
        if (watching && cal_done && !done_before && done_edge < 0 && edges > 3) done_edge = edges;
        if (watching && status[2]) busy_seen = 1'b1;
    end

    always @(negedge clk) begin
        if (rst_n && watching) begin
            check(cal_code === code, $sformatf("cal_code %b against code %b", cal_code, code));
            check(status[1:0] === {range_end, cal_done},
                  $sformatf("status %b against range_end %b cal_done %b", status, range_end, cal_done));
            check(!(status[2] && cal_done), $sformatf("busy and cal_done together, status %b", status));
        end
    end

    task automatic start_watch();
        edges = 0;
        done_edge = -1;
        busy_seen = 1'b0;
        watching = 1'b1;
    endtask

    task automatic wait_done();
        for (int cycle = 0; cycle < TIMEOUT_CYCLES && done_edge < 0; cycle++) @(posedge clk);
        #2;
    endtask

    task automatic check_result(input real reference, input int cycles, input string what);
        int  want_code = expected_code(reference);
        bit  want_end = expected_end(reference);

        check(done_edge == cycles, $sformatf("%s: cal_done after %0d cycles, expected %0d",
                                             what, done_edge, cycles));
        check(code === want_code[4:0] && half === 1'b1,
              $sformatf("%s: code %0d half %b, expected %0d with the half unit at %.4f mA",
                        what, code, half, want_code, reference * 1e3));
        check(range_end === want_end, $sformatf("%s: range_end %b, expected %b", what, range_end, want_end));
        check(status === {2'b00, want_end, 1'b1}, $sformatf("%s: status %b after cal_done", what, status));
        check(busy_seen, $sformatf("%s: busy never seen during the search", what));
        check(replica_current == table_current[want_code][1],
              $sformatf("%s: replica %.4f mA against the table's %.4f mA", what,
                        replica_current * 1e3, table_current[want_code][1] * 1e3));
    endtask

    task automatic check_cleared(input string what);
        check(code === 5'b00000 && half === 1'b0 && cal_done === 1'b0 && range_end === 1'b0
              && cal_code === 5'b00000 && status === 4'b0000,
              $sformatf("%s: outputs %b %b %b %b %b %b not cleared", what,
                        code, half, cal_done, range_end, cal_code, status));
    endtask

    // reset at a phase of the clock, release after a few cycles
    task automatic reset_and_release(input real phase);
        rst_n = 1'b0;
        #1;
        check_cleared("at once by reset");
        repeat (2) @(posedge clk);
        #(phase);
        check_cleared("under reset");
        rst_n = 1'b1;
    endtask

    task automatic plain_calibration(input real reference, input string what);
        iref = reference;
        reset_and_release(1.0 + ($urandom % 1800) / 100.0);
        start_watch();
        wait_done();
        check_result(reference, RESET_CYCLES, what);
        watching = 1'b0;
    endtask

    // The forced code is taken once as override rises, so a new code needs override low first
    task automatic force_code(input logic [4:0] forced, input logic forced_half, input string what);
        if (override) begin
            override = 1'b0;
            repeat (3) @(posedge clk);
            #1;
        end
        override_code = forced;
        override_half = forced_half;
        #1;
        override = 1'b1;
        repeat (3) @(posedge clk);
        #2;
        check(code === forced && half === forced_half && cal_code === forced && status === 4'b1000
              && cal_done === 1'b0 && range_end === 1'b0,
              $sformatf("%s: forced %b %b gave code %b half %b cal_code %b status %b cal_done %b",
                        what, forced, forced_half, code, half, cal_code, status, cal_done));
    endtask

    initial begin
        real reference;
        real second;
        int  target;
        int  after;
        int  seed_state;

        seed_state = SEED;
        void'($urandom(seed_state));

        // reset from power-up, then the DAC table under override
        iref = 2.0e-3;
        #(3.3 * PERIOD);
        check_cleared("at power-up under reset");
        @(posedge clk);
        #5;
        rst_n = 1'b1;
        for (int index = 0; index < 32; index++) begin
            for (int with_half = 0; with_half < 2; with_half++) begin
                force_code(5'(index), 1'(with_half), "DAC table");
                table_current[index][with_half] = replica_current;
            end
        end
        for (int index = 0; index < 31; index++)
            check(table_current[index][0] < table_current[index][1]
                  && table_current[index][1] < table_current[index + 1][0],
                  $sformatf("DAC table not monotonic at code %0d", index));

        // a forced code that changes under override is ignored
        override_code = 5'b00000;
        override_half = 1'b0;
        repeat (3) @(posedge clk);
        #2;
        check(code === 5'b11111 && half === 1'b1 && status === 4'b1000,
              $sformatf("forced code changed under override gave code %b half %b status %b", code, half, status));

        // release of override starts a calibration
        reference = reference_for(13, 0);
        iref = reference;
        #3;
        override = 1'b0;
        start_watch();
        wait_done();
        check_result(reference, RESTART_CYCLES, "calibration after override off");
        watching = 1'b0;

        // plain calibrations, both ends of the range and beyond
        for (int index = 0; index < 32; index++) begin
            plain_calibration(reference_for(index, 0), $sformatf("plain, code %0d", index));
            if (index == 0 || index == 31)
                plain_calibration(reference_for(index, 1), $sformatf("plain, code %0d above the half unit", index));
        end
        plain_calibration(reference_for(-1, 0), "plain, below the range");
        plain_calibration(reference_for(32, 0), "plain, above the range");

        // cal_start during a search, in the hold-off, after cal_done and held high
        for (int index = 0; index < RANDOM_CASES; index++) begin
            target = int'($urandom % 34) - 1;
            second = reference_for(int'($urandom % 34) - 1, 1'($urandom));
            reference = reference_for(target, 1'($urandom));
            after = 1 + $urandom % 36;
            iref = reference;
            reset_and_release(1.0 + ($urandom % 1800) / 100.0);
            repeat (after) @(posedge clk);
            #(1.0 + ($urandom % 1800) / 100.0);
            iref = second;
            cal_start = 1'b1;
            start_watch();
            repeat (2 + $urandom % 40) @(posedge clk);
            cal_start = 1'b0;
            wait_done();
            check_result(second, RESTART_CYCLES, $sformatf("cal_start after %0d cycles", after));
            watching = 1'b0;
        end

        // a cal_start held high across the reset release is no request
        iref = reference_for(20, 0);
        cal_start = 1'b1;
        reset_and_release(7.0);
        start_watch();
        wait_done();
        check_result(iref, RESET_CYCLES, "cal_start held high through reset");
        watching = 1'b0;
        cal_start = 1'b0;

        // override on during a search and after cal_done, then off
        for (int index = 0; index < RANDOM_CASES; index++) begin
            reference = reference_for(int'($urandom % 34) - 1, 1'($urandom));
            second = reference_for(int'($urandom % 34) - 1, 1'($urandom));
            after = 1 + $urandom % 36;
            iref = reference;
            reset_and_release(1.0 + ($urandom % 1800) / 100.0);
            repeat (after) @(posedge clk);
            #(1.0 + ($urandom % 1800) / 100.0);
            force_code(5'($urandom), 1'($urandom), $sformatf("override after %0d cycles", after));
            check(replica_current == table_current[override_code][override_half],
                  "replica current under override");
            repeat ($urandom % 10) @(posedge clk);
            iref = second;
            #(1.0 + ($urandom % 1800) / 100.0);
            override = 1'b0;
            start_watch();
            wait_done();
            check_result(second, RESTART_CYCLES, $sformatf("override off after %0d cycles", after));
            watching = 1'b0;
        end

        // reset in the middle of a search, then a clean calibration
        for (int index = 0; index < RANDOM_CASES; index++) begin
            reference = reference_for(int'($urandom % 34) - 1, 1'($urandom));
            iref = reference_for(int'($urandom % 34) - 1, 1'($urandom));
            reset_and_release(1.0 + ($urandom % 1800) / 100.0);
            after = 1 + $urandom % 28;
            repeat (after) @(posedge clk);
            #(1.0 + ($urandom % 1800) / 100.0);
            iref = reference;
            plain_calibration(reference, $sformatf("after a reset %0d cycles into the search", after));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
