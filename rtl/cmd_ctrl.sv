// ==============================================================================
// cmd_ctrl.sv : power-up trim calibration of stages 1 to 3
// ==============================================================================

`timescale 1ns/1ps

module cmd_ctrl #(
    parameter int WAIT_CYCLES = 37,   // 1.13 ms, slowest start-up plus 25 %
    parameter int HOLD_CYCLES = 4
) (
    input  logic       clk,
    input  logic       por_n,
    input  logic       b2,
    input  logic       b3,
    input  logic       b4,
    output logic       cal,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [5:0] trim3,
    output logic [3:1] half,
    output logic [7:0] steer,
    output logic [4:2] preset,
    output logic       ready
);

    // ------------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------------

    // WAIT_CYCLES counts from the first clock edge after por_n rises, so it
    // includes the two cycles of the reset synchroniser. A trial is one
    // preset cycle, the hold, and two cycles of the comparator synchroniser,
    // so the comparator is sampled HOLD_CYCLES after the preset is released.
    localparam int SYNC_CYCLES   = 2;
    localparam int SETTLE_CYCLES = 4;
    localparam int PRESET_CYCLES = 1;
    localparam int READ_CYCLES   = 2;
    localparam int TRIAL_CYCLES  = PRESET_CYCLES + HOLD_CYCLES + READ_CYCLES;
    localparam int FINISH_CYCLES = 3;
    localparam int TIMER_LIMIT   = WAIT_CYCLES > TRIAL_CYCLES ? WAIT_CYCLES : TRIAL_CYCLES;
    localparam int TIMER_WIDTH   = $clog2(TIMER_LIMIT);

    localparam logic [5:0] MID_CODE  = 6'd32;
    localparam logic [5:0] FIRST_BIT = 6'b100000;
    localparam logic [1:0] LAST      = 2'd2;

    typedef enum logic [2:0] {
        WAIT   = 3'd0,
        SETTLE = 3'd1,
        TRIAL  = 3'd2,
        FINISH = 3'd3,
        DONE   = 3'd4
    } state_t;

    // ------------------------------------------------------------------------------
    // Steered unit patterns
    // ------------------------------------------------------------------------------

    // The eight sink units sit in one common-centroid row, u0..u7 = A B C D D C B A.
    // Each even pattern takes whole mirror pairs so the steered centroid stays
    // central. The odd count of search 3 adds u1 to the pattern of search 1.
    function automatic logic [7:0] steer_pattern(input logic [1:0] search);
        case (search)
            2'd0:    steer_pattern = 8'b1001_1001;  // k = 4, u0 u3 u4 u7, level R/4
            2'd1:    steer_pattern = 8'b1101_1011;  // k = 6, u0 u1 u3 u4 u6 u7, level 3R/8
            2'd2:    steer_pattern = 8'b1001_1011;  // k = 5, u0 u1 u3 u4 u7, level 5R/16
            default: steer_pattern = 8'b0000_0000;
        endcase
    endfunction

    // Preset only the stage that the search reads, because the stages before
    // it must keep passing their currents
    function automatic logic [4:2] preset_line(input logic [1:0] search);
        case (search)
            2'd0:    preset_line = 3'b001;  // stage 2, read by b2
            2'd1:    preset_line = 3'b010;  // stage 3, read by b3
            2'd2:    preset_line = 3'b100;  // stage 4, read by b4
            default: preset_line = 3'b000;
        endcase
    endfunction

    // ------------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------------
    // Comparator synchroniser
    // ------------------------------------------------------------------------------

    logic [1:0] search;
    logic       comparator;
    logic       sample_meta;
    logic       sample;

    always_comb begin
        case (search)
            2'd0:    comparator = b2;
            2'd1:    comparator = b3;
            default: comparator = b4;
        endcase
    end

    // Gate the comparator with cal so the synchroniser stays still after ready
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sample_meta <= 1'b0;
            sample      <= 1'b0;
        end else begin
            sample_meta <= cal & comparator;
            sample      <= sample_meta;
        end
    end

    // ------------------------------------------------------------------------------
    // Search arithmetic
    // ------------------------------------------------------------------------------

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [5:0]             trial_bit;
    logic [5:0]             trim_active;
    logic [5:0]             trim_kept;

    always_comb begin
        case (search)
            2'd0:    trim_active = trim1;
            2'd1:    trim_active = trim2;
            default: trim_active = trim3;
        endcase
    end

    // Clear the trial bit when the next comparator reads high (gain too high)
    assign trim_kept = sample ? (trim_active & ~trial_bit) : trim_active;

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= WAIT;
            timer     <= '0;
            search    <= 2'd0;
            trial_bit <= 6'b0;
            trim1     <= MID_CODE;
            trim2     <= MID_CODE;
            trim3     <= MID_CODE;
            half      <= 3'b000;
            steer     <= 8'b0;
            preset    <= 3'b000;
            cal       <= 1'b0;
            ready     <= 1'b0;
        end else begin
            // A preset lasts the one cycle after the edge that raised it
            preset <= 3'b000;

            case (state)

                // power-up wait
                WAIT: begin
                    if (timer == TIMER_WIDTH'(WAIT_CYCLES - SYNC_CYCLES - 1)) begin
                        state     <= SETTLE;
                        timer     <= '0;
                        search    <= 2'd0;
                        trial_bit <= FIRST_BIT;
                        trim1     <= FIRST_BIT;
                        steer     <= steer_pattern(2'd0);
                        cal       <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // The first trial code is already applied, so it settles too
                SETTLE: begin
                    if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state  <= TRIAL;
                        timer  <= '0;
                        preset <= preset_line(search);
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // preset, hold, synchronise, decide
                TRIAL: begin
                    if (timer == TIMER_WIDTH'(TRIAL_CYCLES - 1)) begin
                        timer <= '0;

                        if (trial_bit[0]) begin
                            case (search)
                                2'd0:    trim1 <= trim_kept;
                                2'd1:    trim2 <= trim_kept;
                                default: trim3 <= trim_kept;
                            endcase
                            half[search + 1] <= 1'b1;

                            if (search == LAST) begin
                                state <= FINISH;
                                steer <= 8'b0;
                                cal   <= 1'b0;
                            end else begin
                                state     <= SETTLE;
                                search    <= search + 1'b1;
                                trial_bit <= FIRST_BIT;
                                steer     <= steer_pattern(search + 1'b1);
                                case (search)
                                    2'd0:    trim2 <= FIRST_BIT;
                                    default: trim3 <= FIRST_BIT;
                                endcase
                            end
                        end else begin
                            trial_bit <= trial_bit >> 1;
                            preset    <= preset_line(search);
                            case (search)
                                2'd0:    trim1 <= trim_kept | (trial_bit >> 1);
                                2'd1:    trim2 <= trim_kept | (trial_bit >> 1);
                                default: trim3 <= trim_kept | (trial_bit >> 1);
                            endcase
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // input reconnected, then ready
                FINISH: begin
                    if (timer == TIMER_WIDTH'(FINISH_CYCLES - 1)) begin
                        state <= DONE;
                        ready <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: ;

            endcase
        end
    end

endmodule
