`timescale 1ns/1ps

// Bias calibration by successive approximation on the 5-bit DAC code. After the
// synchronised reset release or a cal_start edge and a short hold-off, each bit from the
// MSB is held for CYCLES_PER_BIT cycles and kept while the replica is below the reference,
// then one more comparison with the half unit on sets range_end if the reference lies
// beyond code 0 or 31. cal_done rises with that decision and the comparator clock stops.
// override puts a forced code on the DAC with the search stopped, and its release starts
// a new calibration.
module cal_sar #(
    parameter int CYCLES_PER_BIT = 4,
    parameter int HOLD_OFF_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       cal_start,
    input  logic       override,
    input  logic [4:0] override_code,
    input  logic       override_half,
    output logic [4:0] code,
    output logic       half,
    output logic       cmp_clk,
    output logic       cal_done,
    output logic       range_end,
    output logic [4:0] cal_code,
    output logic [3:0] status
);

    localparam int TIMER_WIDTH = $clog2(
        (CYCLES_PER_BIT > HOLD_OFF_CYCLES ? CYCLES_PER_BIT : HOLD_OFF_CYCLES) + 1
    );

    typedef enum logic [2:0] {
        HOLD_OFF,
        SEARCH,
        CHECK,
        DONE,
        FORCED
    } state_t;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // control synchronisers
    // start_sync and start_seen both reset high, so cal_start must be seen low and then
    // high before it counts. A cal_start held high through the reset release is never
    // taken as a request, even where the release meets this synchroniser a cycle late.
    logic [1:0] start_sync;
    logic [1:0] override_sync;
    logic       start_seen;
    logic       start_request;
    logic       forcing;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync    <= 2'b11;
            override_sync <= 2'b00;
        end else begin
            start_sync    <= {start_sync[0], cal_start};
            override_sync <= {override_sync[0], override};
        end
    end

    assign start_request = start_sync[1] && !start_seen;
    assign forcing       = override_sync[1];

    // sequencer
    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [4:0]             trial;
    logic [4:0]             kept;
    logic                   busy;

    assign kept = dec ? code : (code & ~trial);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= HOLD_OFF;
            timer      <= '0;
            trial      <= 5'b10000;
            code       <= 5'b00000;
            half       <= 1'b0;
            cal_done   <= 1'b0;
            range_end  <= 1'b0;
            busy       <= 1'b0;
            start_seen <= 1'b1;
        end else begin
            start_seen <= start_sync[1];

            // The forced code is taken once, on the first cycle of the override, because
            // a code that changed at a clock edge could put a mix of two codes on the DAC.
            if (forcing) begin
                state     <= FORCED;
                if (state != FORCED) begin
                    code <= override_code;
                    half <= override_half;
                end
                cal_done  <= 1'b0;
                range_end <= 1'b0;
                busy      <= 1'b0;
            end else if (start_request || state == FORCED) begin
                state     <= HOLD_OFF;
                timer     <= '0;
                trial     <= 5'b10000;
                code      <= 5'b00000;
                half      <= 1'b0;
                cal_done  <= 1'b0;
                range_end <= 1'b0;
                busy      <= 1'b1;
            end else begin
                case (state)
                    HOLD_OFF: begin
                        busy <= 1'b1;
                        if (timer == TIMER_WIDTH'(HOLD_OFF_CYCLES - 1)) begin
                            timer <= '0;
                            code  <= trial;
                            state <= SEARCH;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (timer == TIMER_WIDTH'(CYCLES_PER_BIT - 1)) begin
                            timer <= '0;
                            if (trial[0]) begin
                                code  <= kept;
                                half  <= 1'b1;
                                state <= CHECK;
                            end else begin
                                code  <= kept | (trial >> 1);
                                trial <= trial >> 1;
                            end
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // last comparison, with the half unit on
                    CHECK: begin
                        if (timer == TIMER_WIDTH'(CYCLES_PER_BIT - 1)) begin
                            range_end <= (code == 5'b11111 && dec) || (code == 5'b00000 && !dec);
                            cal_done  <= 1'b1;
                            busy      <= 1'b0;
                            state     <= DONE;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // readback
    assign cal_code = code;
    assign status   = {state == FORCED, busy, range_end, cal_done};

    // comparator clock gate
    // The gate passes the inverted clock, so the comparator evaluates on the
    // falling edge and its decision has half a cycle to settle before the
    // rising edge that samples it. The enable latch is transparent while clk
    // is high, which keeps cmp_clk free of glitches.
    logic enable_latched;

    always_latch begin
        if (!rst_sync_n)  enable_latched = 1'b0;
        else if (clk)     enable_latched = (state == SEARCH) || (state == CHECK);
    end

    assign cmp_clk = ~clk & enable_latched;

endmodule
