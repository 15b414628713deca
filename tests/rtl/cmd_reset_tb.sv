// ==============================================================================
// cmd_reset_tb.sv : reset values and unknown outputs of the top
// ==============================================================================

`timescale 1ns/1ps

module cmd_reset_tb;

    localparam real PERIOD_NS = 1.0e9 / 32768.0;
    localparam int  OUTPUTS   = 50;

    logic        clk   = 1'b0;
    logic        por_n = 1'bx;
    logic        run   = 1'b0;
    logic        watch = 1'b0;
    logic [1:8]  b     = 8'b0111_1111;
    logic [9:0]  din;
    logic [49:0] dout;

    int passed = 0;
    int failed = 0;
    int cycle  = 0;

    always #(PERIOD_NS / 2.0) clk = run & ~clk;
    always @(posedge clk) if (por_n === 1'b1) cycle <= cycle + 1;

    assign din = {b[8], b[7], b[6], b[5], b[4], b[3], b[2], b[1], clk, por_n};

    cmd_logic dut (
        .din     (din),
        .control (dout[49:34]),
        .trim    (dout[33:16]),
        .result  (dout[15:0])
    );

    // ------------------------------------------------------------------------------
    // Output names
    // ------------------------------------------------------------------------------

    // dout = {ready, cal, preset[4:2], steer[7:0], half[3:1], trim3, trim2, trim1, gray, code}
    function automatic string output_name(input int index);
        if      (index == 49) output_name = "ready";
        else if (index == 48) output_name = "cal";
        else if (index >= 45) output_name = $sformatf("preset[%0d]", index - 43);
        else if (index >= 37) output_name = $sformatf("steer[%0d]", index - 37);
        else if (index >= 34) output_name = $sformatf("half[%0d]",  index - 33);
        else if (index >= 28) output_name = $sformatf("trim3[%0d]", index - 28);
        else if (index >= 22) output_name = $sformatf("trim2[%0d]", index - 22);
        else if (index >= 16) output_name = $sformatf("trim1[%0d]", index - 16);
        else if (index >= 8)  output_name = $sformatf("gray[%0d]",  index - 8);
        else                  output_name = $sformatf("code[%0d]",  index);
    endfunction

    // ------------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------------

    // An output counts once, at the first check that finds it X or Z
    logic [49:0] unknown = '0;

    task automatic find_unknown(input string phase);
        for (int i = 0; i < OUTPUTS; i++) begin
            if ((dout[i] === 1'bx || dout[i] === 1'bz) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %-10s %s", output_name(i), phase);
            end
        end
    endtask

    // Every falling clock edge from the first reset on
    always @(negedge clk) if (watch) find_unknown($sformatf("at cycle %0d", cycle));

    // ------------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------------

    // ready, cal, preset, steer, half, trims 32, 32, 32, then gray and code of b1..b8
    localparam logic [49:0] RESET_VALUE = {1'b0, 1'b0, 3'b000, 8'h00, 3'b000,
                                           6'd32, 6'd32, 6'd32, 8'h00, 8'h00};

    task automatic check_reset(input string phase);
        find_unknown(phase);
        if (dout === RESET_VALUE) begin
            passed++;
            $display("PASS %-38s dout %h", phase, dout);
        end else begin
            failed++;
            $display("FAIL %-38s dout %h, expected %h", phase, dout, RESET_VALUE);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    initial begin
        // Drive por_n from unknown to low, as at power-up, because a simulated
        // asynchronous reset acts on the falling edge and not on the level.
        #1;
        por_n = 1'b0;
        #100;
        watch = 1'b1;
        check_reset("por_n low, clock stopped");

        run = 1'b1;
        #(4.2 * PERIOD_NS);
        check_reset("por_n low, clock running");

        // through the reset synchroniser, before cal
        por_n = 1'b1;
        wait (cycle == 3);
        #(0.5 * PERIOD_NS);
        check_reset("released, synchroniser passed");

        // assert again in the preset cycle of trial 4 of search 1
        wait (cycle == 62);
        #(0.3 * PERIOD_NS);
        if (dout[47:45] === 3'b001) begin
            passed++;
            $display("PASS preset[2] alone high in cycle 62");
        end else begin
            failed++;
            $display("FAIL preset = %b in cycle 62, expected 001", dout[47:45]);
        end
        por_n = 1'b0;
        #100;
        check_reset("por_n asserted in a preset cycle");

        // assert again with the clock stopped after ready
        #(2.0 * PERIOD_NS);
        por_n = 1'b1;
        wait (dout[49] === 1'b1);
        #(10.0 * PERIOD_NS);
        run = 1'b0;
        #(2.0 * PERIOD_NS);
        por_n = 1'b0;
        #100;
        check_reset("por_n asserted after ready, no clock");

        if (unknown == '0) begin
            passed++;
            $display("PASS no output unknown after reset");
        end else begin
            failed++;
            $display("FAIL outputs unknown after reset");
        end

        $display("%0d of %0d outputs unknown", $countones(unknown), OUTPUTS);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $stop(0);
        $finish(0);
    end

endmodule
