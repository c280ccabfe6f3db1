// ==============================================================================
// sar_ctrl_cosim.sv    single-vector wrapper of sar_ctrl for d_cosim
// ==============================================================================

`timescale 1ns/1ps

// --------------------------------------------------------------------------
// Bit order
// --------------------------------------------------------------------------
// d_cosim with ivlng (ngspice-45) gives the first net of a bracketed list to
// the most significant bit of the vector, as found by simulation. Both
// vectors are reversed here, so the instance lists the nets from bit 0 up:
//
//     actrl [clk rst_n comp]
//     +     [sample compare up0 .. up7 down0 .. down7 lsb_down_p lsb_down_n
//     +      code0 .. code9 valid autozero] ctrl
//
// Position in the list is given in the table below.
//
//     input   position   signal        output   position   signal
//             0          clk                    0          sample
//             1          rst_n                  1          compare
//             2          comp                   2 to 9     up[0] to up[7]
//                                               10 to 17   down[0] to down[7]
//                                               18         lsb_down_p
//                                               19         lsb_down_n
//                                               20 to 29   code[0] to code[9]
//                                               30         valid
//                                               31         autozero
//
// The clock bridge must have a single threshold (in_low = in_high). A band
// between them gives an unknown state, and 1 to X and X to 0 are then two
// falling edges. rst_n must start low: held high from the start, the
// registers stay unknown and the outputs never move.

module sar_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [31:0] dout
);

    logic [2:0]  in_list;
    logic [31:0] out_list;

    // list order
    always_comb begin
        for (int i = 0; i < 3; i++)
            in_list[i] = din[2 - i];
        for (int i = 0; i < 32; i++)
            dout[i] = out_list[31 - i];
    end

    sar_ctrl u_ctrl (
        .clk        (in_list[0]),
        .rst_n      (in_list[1]),
        .comp       (in_list[2]),
        .sample     (out_list[0]),
        .compare    (out_list[1]),
        .up         (out_list[9:2]),
        .down       (out_list[17:10]),
        .lsb_down_p (out_list[18]),
        .lsb_down_n (out_list[19]),
        .code       (out_list[29:20]),
        .valid      (out_list[30]),
        .autozero   (out_list[31])
    );

endmodule
