// ==============================================================================
// tb_sar_ctrl_reset.sv    unknown outputs of the SAR controller after reset
// ==============================================================================

`timescale 1ns/1ps

module tb_sar_ctrl_reset;

    localparam int SEED      = 571;
    localparam int MAX_SHOWN = 20;

    // --------------------------------------------------------------------------
    // Controller
    // --------------------------------------------------------------------------

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       comp  = 1'bx;
    logic       sample;
    logic       autozero;
    logic       compare;
    logic [7:0] up;
    logic [7:0] down;
    logic       lsb_down_p;
    logic       lsb_down_n;
    logic [9:0] code;
    logic       valid;

    sar_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .comp       (comp),
        .sample     (sample),
        .autozero   (autozero),
        .compare    (compare),
        .up         (up),
        .down       (down),
        .lsb_down_p (lsb_down_p),
        .lsb_down_n (lsb_down_n),
        .code       (code),
        .valid      (valid)
    );

    // --------------------------------------------------------------------------
    // Unknown bits
    // --------------------------------------------------------------------------

    int unknown_outputs = 0;
    int samples         = 0;
    int seed            = SEED;

    task automatic look();
        logic [31:0] outputs;
        int          count;

        outputs = {sample, autozero, compare, up, down, lsb_down_p, lsb_down_n, code, valid};
        count   = 0;
        for (int i = 0; i < 32; i++)
            if ($isunknown(outputs[i]))
                count++;

        samples++;
        if (count > 0) begin
            if (unknown_outputs == 0 || samples <= MAX_SHOWN)
                $display("UNKNOWN %0t: %0d outputs, %b", $time, count, outputs);
            unknown_outputs += count;
        end
    endtask

    // --------------------------------------------------------------------------
    // Clock periods
    // --------------------------------------------------------------------------
    // comp is unknown while reset is low, and random after it. Outputs are
    // looked at just after each edge and in the middle of each half.

    task automatic tick(input int assert_at = -1, input int release_at = -1);
        logic [31:0] draw;

        clk = 1'b0;
        for (int step = 0; step < 100; step++) begin
            if (step == assert_at)
                rst_n = 1'b0;
            if (step == release_at)
                rst_n = 1'b1;
            if (step == 50)
                clk = 1'b1;
            if (step == 55) begin
                draw = $random(seed);
                comp = (rst_n === 1'b1) ? draw[0] : 1'bx;
            end
            #1;
            if (step == 1 || step == 25 || step == 51 || step == 75 || step == assert_at)
                look();
        end
    endtask

    task automatic ticks(input int count);
        repeat (count)
            tick();
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-up: clock and comp unknown, reset with no clock edge
        #5 rst_n = 1'b0;
        #1 look();
        #4 clk = 1'b1;
        #1 look();
        #39;

        // clock under reset, then three conversions
        ticks(3);
        tick(-1, 70);
        ticks(48);

        // reset in the bit periods and in D9, with comp unknown
        ticks(8);
        tick(30);
        comp = 1'bx;
        ticks(2);
        tick(-1, 70);
        ticks(32);
        ticks(13);
        tick(80);
        tick(-1, 20);
        ticks(32);

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "reset test did not finish");
    end

endmodule
