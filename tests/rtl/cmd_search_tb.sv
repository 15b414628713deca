// ==============================================================================
// cmd_search_tb.sv : trim searches against a threshold comparator model
// ==============================================================================

`timescale 1ns/1ps

module cmd_search_tb;

    localparam real PERIOD_NS   = 1.0e9 / 32768.0;
    localparam int  HOLD_CYCLES = 4;
    localparam int  READY_CYCLE = 178;

    logic       clk   = 1'b0;
    logic       por_n = 1'b0;
    logic       b2;
    logic       b3;
    logic       b4;
    logic       cal;
    logic [5:0] trim1;
    logic [5:0] trim2;
    logic [5:0] trim3;
    logic [3:1] half;
    logic [7:0] steer;
    logic [4:2] preset;
    logic       ready;

    int passed = 0;
    int failed = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    cmd_ctrl #(
        .HOLD_CYCLES (HOLD_CYCLES)
    ) dut (
        .clk    (clk),
        .por_n  (por_n),
        .b2     (b2),
        .b3     (b3),
        .b4     (b4),
        .cal    (cal),
        .trim1  (trim1),
        .trim2  (trim2),
        .trim3  (trim3),
        .half   (half),
        .steer  (steer),
        .preset (preset),
        .ready  (ready)
    );

    // ------------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------------

    // Gain in tenths of a trim LSB above code 0, half-LSB leg included. Each
    // comparator reads high when its trimmed stage's gain exceeds the
    // threshold, but only in the cycle that ends HOLD_CYCLES after its own
    // preset was released; at any other time it reads the complement.
    int threshold1;
    int threshold2;
    int threshold3;

    function automatic int gain(input logic [5:0] trim, input logic half_on);
        gain = 10 * trim + (half_on ? 5 : 0);
    endfunction

    realtime    released [4:2] = '{-1.0e12, -1.0e12, -1.0e12};
    logic [4:2] truth;
    logic [4:2] decided;
    realtime    now;

    always @(negedge preset[2]) released[2] = $realtime;
    always @(negedge preset[3]) released[3] = $realtime;
    always @(negedge preset[4]) released[4] = $realtime;

    assign truth[2] = gain(trim1, half[1]) > threshold1;
    assign truth[3] = gain(trim2, half[2]) > threshold2;
    assign truth[4] = gain(trim3, half[3]) > threshold3;

    `include "timed_comparator.svh"

    assign {b2, b3, b4} = {decided[2], decided[3], decided[4]};

    // Count the cycles from por_n to ready, and the presets outside cal
    int cycle;
    int stray;

    always @(posedge clk) if (por_n) cycle <= cycle + 1;
    always @(negedge clk) if (!cal && preset !== 3'b000) stray++;

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic check_search(input string name, input int threshold, input logic [5:0] trim,
                                input logic half_on, input int expected);
        int residue;
        residue = gain(trim, half_on) - threshold;
        if (trim === expected[5:0] && half_on === 1'b1 && residue >= -5 && residue <= 5) begin
            passed++;
            $display("PASS %s threshold %5.1f LSB  found %2d  residue with half leg %+4.1f LSB",
                     name, threshold / 10.0, trim, residue / 10.0);
        end else begin
            failed++;
            $display("FAIL %s threshold %5.1f LSB  found %2d, expected %2d  half %b  residue %+4.1f LSB",
                     name, threshold / 10.0, trim, expected, half_on, residue / 10.0);
        end
    endtask

    task automatic run_case(input int code, input int offset);
        int code2;
        int code3;
        code2      = 63 - code;
        code3      = (code + 21) % 64;
        threshold1 = 10 * code  + offset;
        threshold2 = 10 * code2 + offset;
        threshold3 = 10 * code3 + offset;

        por_n = 1'b0;
        #(3.3 * PERIOD_NS);
        cycle = 0;
        stray = 0;
        por_n = 1'b1;

        fork
            wait (ready === 1'b1);
            #(250.0 * PERIOD_NS);
        join_any
        disable fork;
        #1;

        if (ready !== 1'b1) begin
            failed++;
            $display("FAIL ready never rose");
        end else if (cycle != READY_CYCLE || stray != 0) begin
            failed++;
            $display("FAIL ready at edge %0d, not %0d, with %0d presets outside cal",
                     cycle, READY_CYCLE, stray);
        end else begin
            check_search("search 1", threshold1, trim1, half[1], code);
            check_search("search 2", threshold2, trim2, half[2], code2);
            check_search("search 3", threshold3, trim3, half[3], code3);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    int codes [8] = '{0, 1, 17, 31, 32, 46, 62, 63};

    initial begin
        threshold1 = 0;
        threshold2 = 0;
        threshold3 = 0;

        foreach (codes[i]) begin
            run_case(codes[i], 4);
            run_case(codes[i], 6);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $stop(0);
        $finish(0);
    end

endmodule
