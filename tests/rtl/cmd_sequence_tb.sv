// ==============================================================================
// cmd_sequence_tb.sv : full calibration schedule through the cosimulation top
// ==============================================================================

`timescale 1ns/1ps

module cmd_sequence_tb;

    localparam real PERIOD_NS  = 1.0e9 / 32768.0;
    localparam real RELEASE_NS = 5.4 * PERIOD_NS;

    // Schedule in clock cycles, counted from the first edge after por_n rises
    localparam int WAIT_CYCLES   = 37;
    localparam int SETTLE_CYCLES = 4;
    localparam int HOLD_CYCLES   = 4;
    localparam int TRIAL_CYCLES  = 1 + HOLD_CYCLES + 2;
    localparam int SEARCH_CYCLES = SETTLE_CYCLES + 6 * TRIAL_CYCLES;
    localparam int CAL_END       = WAIT_CYCLES + 3 * SEARCH_CYCLES;
    localparam int READY_CYCLE   = CAL_END + 3;
    localparam int RUN_CYCLES    = 220;

    // Found codes for the three thresholds below
    localparam int CODE1 = 20;
    localparam int CODE2 = 45;
    localparam int CODE3 = 9;

    logic        clk   = 1'b0;
    logic        por_n = 1'b0;
    logic [1:8]  b;
    logic [9:0]  din;
    logic [49:0] dout;

    logic       cal;
    logic       ready;
    logic [5:0] trim1;
    logic [5:0] trim2;
    logic [5:0] trim3;
    logic [3:1] half;
    logic [7:0] steer;
    logic [4:2] preset;
    logic [7:0] gray;
    logic [7:0] code;

    int passed = 0;
    int failed = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    assign din = {b[8], b[7], b[6], b[5], b[4], b[3], b[2], b[1], clk, por_n};
    assign {ready, cal, preset, steer, half, trim3, trim2, trim1, gray, code} = dout;

    cmd_logic dut (
        .din     (din),
        .control (dout[49:34]),
        .trim    (dout[33:16]),
        .result  (dout[15:0])
    );

    // ------------------------------------------------------------------------------
    // Timed comparator model
    // ------------------------------------------------------------------------------

    // Thresholds in tenths of a trim LSB, half-LSB leg included
    function automatic int gain(input logic [5:0] trim, input logic half_on);
        gain = 10 * trim + (half_on ? 5 : 0);
    endfunction

    // A read stage answers truly only in the cycle that ends HOLD_CYCLES
    // after its own preset was released, and with the complement at any
    // other time, so an early or late read, a hold of the wrong length or
    // the wrong preset line ends the search at another code.
    realtime released [4:2] = '{-1.0e12, -1.0e12, -1.0e12};

    always @(negedge preset[2]) released[2] = $realtime;
    always @(negedge preset[3]) released[3] = $realtime;
    always @(negedge preset[4]) released[4] = $realtime;

    logic [4:2] decided;
    logic [4:2] truth;
    realtime    now;

    assign truth[2] = gain(trim1, half[1]) > 10 * CODE1 + 4;
    assign truth[3] = gain(trim2, half[2]) > 10 * CODE2 + 6;
    assign truth[4] = gain(trim3, half[3]) > 10 * CODE3 + 4;

    `include "timed_comparator.svh"

    logic [1:8] quiet = 8'b1011_0101;

    assign b[1]   = quiet[1];
    assign b[2:4] = {decided[2], decided[3], decided[4]};
    assign b[5:8] = quiet[5:8];

    // ------------------------------------------------------------------------------
    // Expected schedule
    // ------------------------------------------------------------------------------

    // Cycle n is the interval after the n-th rising clock edge since por_n rose
    function automatic int search_start(input int search);
        search_start = WAIT_CYCLES + (search - 1) * SEARCH_CYCLES;
    endfunction

    function automatic logic [7:0] steer_expected(input int cycle);
        if      (cycle < search_start(1)) steer_expected = 8'b0000_0000;
        else if (cycle < search_start(2)) steer_expected = 8'b1001_1001;
        else if (cycle < search_start(3)) steer_expected = 8'b1101_1011;
        else if (cycle < CAL_END)         steer_expected = 8'b1001_1011;
        else                              steer_expected = 8'b0000_0000;
    endfunction

    function automatic logic [3:1] half_expected(input int cycle);
        half_expected = {cycle >= CAL_END, cycle >= search_start(3), cycle >= search_start(2)};
    endfunction

    // Trial n of a search starting at edge s begins at edge s + 4 + 7 (n - 1),
    // whose cycle alone presets the read stage, stage s + 1 for search s
    function automatic logic [4:2] preset_expected(input int cycle);
        preset_expected = 3'b000;
        for (int s = 1; s <= 3; s++)
            for (int n = 1; n <= 6; n++)
                if (cycle == search_start(s) + SETTLE_CYCLES + TRIAL_CYCLES * (n - 1))
                    preset_expected = 3'b001 << (s - 1);
    endfunction

    // Trial n of a search starting at edge s is decided at edge s + 4 + 7 n
    function automatic logic [5:0] trim_expected(input int cycle, input int start, input int found);
        logic [5:0] value;
        value = 6'd32;
        for (int n = 1; n <= 6; n++) begin
            if (cycle >= start + SETTLE_CYCLES + TRIAL_CYCLES * n) begin
                value = value & ~(6'd1 << (6 - n));
                value = value | (found[5:0] & (6'd1 << (6 - n)));
                if (n < 6) value = value | (6'd1 << (5 - n));
            end
        end
        trim_expected = value;
    endfunction

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    localparam int SIGNALS = 10;

    string names  [SIGNALS] = '{"known", "cal", "steer", "half", "preset", "idle",
                                "trim1", "trim2", "trim3", "ready"};
    int    errors [SIGNALS] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

    task automatic expect_equal(input int index, input int cycle, input int got, input int expected);
        if (got !== expected) begin
            if (errors[index] == 0)
                $display("FAIL %-6s cycle %3d  got %0d, expected %0d", names[index], cycle, got, expected);
            errors[index]++;
        end
    endtask

    int  cycle   = 0;
    int  presets = 0;
    real release_time;
    real ready_time = 0.0;

    always @(posedge clk) if (por_n) cycle <= cycle + 1;
    always @(posedge ready) ready_time = $realtime;

    // Sample away from the edges
    always @(negedge clk) begin
        expect_equal(0, cycle, ^dout[49:16] !== 1'bx, 1);
        expect_equal(1, cycle, cal,    cycle >= search_start(1) && cycle < CAL_END);
        expect_equal(2, cycle, steer,  steer_expected(cycle));
        expect_equal(3, cycle, half,   half_expected(cycle));
        expect_equal(4, cycle, preset, preset_expected(cycle));
        expect_equal(5, cycle, !cal && preset != 3'b000, 0);
        expect_equal(6, cycle, trim1,  trim_expected(cycle, search_start(1), CODE1));
        expect_equal(7, cycle, trim2,  cycle < search_start(2) ? 32 : trim_expected(cycle, search_start(2), CODE2));
        expect_equal(8, cycle, trim3,  cycle < search_start(3) ? 32 : trim_expected(cycle, search_start(3), CODE3));
        expect_equal(9, cycle, ready,  cycle >= READY_CYCLE);
        if (preset != 3'b000) presets++;
    end

    initial begin
        #(RELEASE_NS);
        por_n = 1'b1;
        release_time = $realtime;

        wait (cycle == RUN_CYCLES);
        #(PERIOD_NS / 2.0);

        for (int i = 0; i < SIGNALS; i++) begin
            if (errors[i] == 0) begin
                passed++;
                $display("PASS %-6s follows the schedule in every cycle", names[i]);
            end else begin
                failed++;
                $display("FAIL %-6s wrong in %0d cycles", names[i], errors[i]);
            end
        end

        // one preset cycle for each of the 18 trials
        if (presets == 18) begin
            passed++;
            $display("PASS preset  raised in %0d cycles, one a trial", presets);
        end else begin
            failed++;
            $display("FAIL preset  raised in %0d cycles, not 18", presets);
        end

        // ready time against READY_CYCLE - 1 to READY_CYCLE periods after por_n
        if (ready_time > release_time + (READY_CYCLE - 1) * PERIOD_NS &&
            ready_time <= release_time + READY_CYCLE * PERIOD_NS) begin
            passed++;
            $display("PASS ready_ms = %.4f after por_n, edge %0d", (ready_time - release_time) * 1.0e-6,
                     READY_CYCLE);
        end else begin
            failed++;
            $display("FAIL ready_ms = %.4f after por_n, not at edge %0d",
                     (ready_time - release_time) * 1.0e-6, READY_CYCLE);
        end

        // translator passes through the top
        if (gray === {quiet[1], ~b[2:8]} && code[7] === quiet[1]) begin
            passed++;
            $display("PASS gray   = %b from b1..b8 = %b", gray, b);
        end else begin
            failed++;
            $display("FAIL gray   = %b from b1..b8 = %b", gray, b);
        end

        $display("     found trims %0d %0d %0d", trim1, trim2, trim3);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $stop(0);
        $finish(0);
    end

endmodule
