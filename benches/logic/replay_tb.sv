// ==============================================================================
// replay_tb.sv : gate-level calibration to ready, flip-flop states
// ==============================================================================

`timescale 1ns/1ps

// Runs the synthesised netlist through a calibration on a 1 MHz bench clock,
// with comparators that end the searches at +code1, +code2 and +code3, and
// prints the state of every flip-flop three cycles after ready. flops.svh,
// written by the power bench from the flip-flop map, holds one show() a
// flip-flop.

module replay_tb;

    localparam real PERIOD_NS    = 1000.0;
    localparam real RELEASE_NS   = 5.25 * PERIOD_NS;
    localparam int  AFTER_READY  = 3;
    localparam int  LIMIT_CYCLES = 400;

    logic        clk   = 1'b0;
    logic        por_n = 1'b0;
    logic [1:8]  b;
    logic [9:0]  din;
    logic [49:0] dout;

    logic       ready;
    logic       cal;
    logic [4:2] preset;
    logic [7:0] steer;
    logic [3:1] half;
    logic [5:0] trim1;
    logic [5:0] trim2;
    logic [5:0] trim3;

    int code1 = -1;
    int code2 = -1;
    int code3 = -1;
    int cycle = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;
    always @(posedge clk) if (por_n) cycle <= cycle + 1;

    assign din = {b[8], b[7], b[6], b[5], b[4], b[3], b[2], b[1], clk, por_n};
    assign {ready, cal, preset, steer, half, trim3, trim2, trim1} = dout[49:16];

    cmd_logic dut (
        .din     (din),
        .control (dout[49:34]),
        .trim    (dout[33:16]),
        .result  (dout[15:0])
    );

    // ------------------------------------------------------------------------------
    // Comparators
    // ------------------------------------------------------------------------------

    // High when the trimmed gain, in tenths of a trim LSB with the half-LSB
    // leg, exceeds code + 0.4, so each search ends at its code
    function automatic logic reads_high(input logic [5:0] trim, input logic half_on, input int code);
        reads_high = 10 * trim + (half_on ? 5 : 0) > 10 * code + 4;
    endfunction

    assign b[1]   = 1'b1;
    assign b[2]   = reads_high(trim1, half[1], code1);
    assign b[3]   = reads_high(trim2, half[2], code2);
    assign b[4]   = reads_high(trim3, half[3], code3);
    assign b[5:8] = 4'b0101;

    // ------------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------------

    task automatic show(input string name, input logic state);
        $display("flop %s %b", name, state);
    endtask

    initial begin
        if (!$value$plusargs("code1=%d", code1) || !$value$plusargs("code2=%d", code2) ||
            !$value$plusargs("code3=%d", code3)) begin
            $display("ERROR replay_tb needs +code1, +code2 and +code3");
            $finish(1);
        end

        #(RELEASE_NS);
        por_n = 1'b1;

        fork
            wait (ready === 1'b1);
            wait (cycle == LIMIT_CYCLES);
        join_any
        disable fork;
        #1;
        $display("ready_cycle = %0d", ready === 1'b1 ? cycle : -1);

        repeat (AFTER_READY) @(posedge clk);
        #(PERIOD_NS / 4.0);
        $display("trims = %0d %0d %0d", trim1, trim2, trim3);
        $display("outputs = %b", dout[49:16]);
        `include "flops.svh"
        $display("replay done");
        $finish(0);
    end

endmodule
