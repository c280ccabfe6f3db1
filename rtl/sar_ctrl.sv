// ==============================================================================
// sar_ctrl.sv    successive-approximation controller, 16 periods a conversion
// ==============================================================================

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sample,
    output logic       autozero,
    output logic       compare,
    output logic [7:0] up,
    output logic [7:0] down,
    output logic       lsb_down_p,
    output logic       lsb_down_n,
    output logic [9:0] code,
    output logic       valid
);

    // --------------------------------------------------------------------------
    // Period count
    // --------------------------------------------------------------------------
    // period holds the index of the current period less one (0 to 15).
    // autozero ends one period before sample, so that the comparator holds
    // its stored offset before the top switch opens.

    localparam logic [3:0] ZERO_END  = 4'd5;
    localparam logic [3:0] FIRST_BIT = 4'd6;
    localparam logic [3:0] LSB_DOWN  = 4'd14;
    localparam logic [3:0] LAST      = 4'd15;

    logic [3:0] period;
    logic [3:0] period_next;
    logic [2:0] group;

    assign period_next = period + 4'd1;
    assign group       = 3'(4'd13 - period);

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------
    // Every register changes on the falling edge, so the array settles in the
    // low half and the latch decides in the high half. comp must be held by
    // the latch stage until just after this edge.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period     <= 4'd0;
            sample     <= 1'b1;
            autozero   <= 1'b1;
            compare    <= 1'b0;
            up         <= '0;
            down       <= '0;
            lsb_down_p <= 1'b0;
            lsb_down_n <= 1'b0;
            code       <= '0;
            valid      <= 1'b0;
        end else begin
            period   <= period_next;
            sample   <= (period_next < FIRST_BIT);
            autozero <= (period_next < ZERO_END);
            compare  <= (period_next >= FIRST_BIT);
            valid    <= (period == LAST);

            // D1 to D8, group 7 first
            if (period >= FIRST_BIT && period < LSB_DOWN) begin
                up[group]   <= ~comp;
                down[group] <= comp;
            end

            // D9, one unit down on the higher side
            if (period == LSB_DOWN) begin
                lsb_down_p <= comp;
                lsb_down_n <= ~comp;
            end

            // D10, code out and array back to Vcm
            if (period == LAST) begin
                code       <= {up, lsb_down_n, ~comp};
                up         <= '0;
                down       <= '0;
                lsb_down_p <= 1'b0;
                lsb_down_n <= 1'b0;
            end
        end
    end

endmodule
