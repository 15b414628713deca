// ==============================================================================
// cmd_logic.sv : calibration controller and translator, cosimulation top
// ==============================================================================

`timescale 1ns/1ps

module cmd_logic (
    input  logic [9:0]  din,
    output logic [15:0] control,
    output logic [17:0] trim,
    output logic [15:0] result
);

    logic       por_n;
    logic       clk;
    logic [1:8] b;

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

    // ------------------------------------------------------------------------------
    // Pin map
    // ------------------------------------------------------------------------------

    // Icarus under d_cosim hangs on a port wider than 32 bits, so the outputs
    // form three vectors. Listed in declaration order, most significant bit
    // first, they give one node list from ready down to code[0].
    //
    //   din[0]      por_n        control[2:0]    half[3:1]    trim[5:0]     trim1
    //   din[1]      clk          control[10:3]   steer        trim[11:6]    trim2
    //   din[9:2]    b8 ... b1    control[13:11]  preset[4:2]  trim[17:12]   trim3
    //                            control[14]     cal          result[7:0]   code
    //                            control[15]     ready        result[15:8]  gray

    assign por_n = din[0];
    assign clk   = din[1];
    assign b     = {din[2], din[3], din[4], din[5], din[6], din[7], din[8], din[9]};

    assign control = {ready, cal, preset, steer, half};
    assign trim    = {trim3, trim2, trim1};
    assign result  = {gray, code};

    // ------------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------------

    cmd_ctrl u_ctrl (
        .clk    (clk),
        .por_n  (por_n),
        .b2     (b[2]),
        .b3     (b[3]),
        .b4     (b[4]),
        .cal    (cal),
        .trim1  (trim1),
        .trim2  (trim2),
        .trim3  (trim3),
        .half   (half),
        .steer  (steer),
        .preset (preset),
        .ready  (ready)
    );

    cmd_gray2bin u_gray2bin (
        .b    (b),
        .gray (gray),
        .code (code)
    );

endmodule
