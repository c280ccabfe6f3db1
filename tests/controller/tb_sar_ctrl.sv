// ==============================================================================
// tb_sar_ctrl.sv    self-checking bench of the SAR controller
// ==============================================================================

`timescale 1ns/1ps

module tb_sar_ctrl;

    // --------------------------------------------------------------------------
    // Conditions
    // --------------------------------------------------------------------------

    localparam real VREF      = 1.2;
    localparam real VCM       = 0.6;
    localparam real LSB       = 2.0 * VREF / 1024.0;
    localparam int  LATCH_NS  = 5;
    localparam int  HOLD_NS   = 2;
    localparam int  MAX_SHOWN = 20;

    // comp for code 571 from D1 to D10: a code bit is 1 when comp is 0
    localparam logic [9:0] COMP_571 = 10'b0111000100;

    // --------------------------------------------------------------------------
    // Controller
    // --------------------------------------------------------------------------

    logic       clk   = 1'b1;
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
    // Ideal array
    // --------------------------------------------------------------------------
    // Each side has groups 7 to 0 of 2^k units and one LSB-down unit, 256
    // units in all. Bottom plates hold the input while sample is high; the top
    // plates start from Vcm.

    real  vd        = 0.0;
    real  vd_held   = 0.0;
    logic use_table = 1'b0;

    always @(vd or sample)
        if (sample !== 1'b0)
            vd_held = vd;

    function automatic real bottom(input logic up_leg, input logic down_leg);
        case ({up_leg, down_leg})
            2'b10:   return VREF;
            2'b01:   return 0.0;
            default: return VCM;
        endcase
    endfunction

    // Icarus 13 reads $isunknown of a concatenation of automatic arguments
    // as 1, so the pair is copied into a vector first.
    function automatic logic legal(input logic up_leg, input logic down_leg);
        logic [1:0] pair;
        pair = {up_leg, down_leg};
        return !$isunknown(pair) && pair != 2'b11;
    endfunction

    function automatic logic decide();
        real vinp;
        real vinn;
        real top_p;
        real top_n;

        if (!legal(1'b0, lsb_down_p) || !legal(1'b0, lsb_down_n))
            return 1'bx;
        for (int k = 0; k < 8; k++)
            if (!legal(up[k], down[k]))
                return 1'bx;

        vinp  = VCM + vd_held / 2.0;
        vinn  = VCM - vd_held / 2.0;
        top_p = VCM + (bottom(1'b0, lsb_down_p) - vinp) / 256.0;
        top_n = VCM + (bottom(1'b0, lsb_down_n) - vinn) / 256.0;

        // P group k takes (up, down), N group k takes (down, up)
        for (int k = 0; k < 8; k++) begin
            top_p += (2.0 ** k) * (bottom(up[k], down[k]) - vinp) / 256.0;
            top_n += (2.0 ** k) * (bottom(down[k], up[k]) - vinn) / 256.0;
        end
        return top_p > top_n;
    endfunction

    // --------------------------------------------------------------------------
    // Reference model
    // --------------------------------------------------------------------------
    // Periods count from 1 at the falling edge that starts sampling. Reset
    // holds period 1, and the period in which reset is released is period 1.

    int         model_period;
    logic       decision [7:16];
    logic [9:0] model_code;
    logic       model_valid;
    int         ideal;

    logic       want_sample;
    logic       want_autozero;
    logic       want_compare;
    logic [7:0] want_up;
    logic [7:0] want_down;
    logic       want_lsb_p;
    logic       want_lsb_n;

    function automatic int ideal_code(input real v);
        int c;
        c = int'($floor(v / LSB)) + 512;
        return (c < 0) ? 0 : (c > 1023) ? 1023 : c;
    endfunction

    task automatic model_reset();
        model_period = 1;
        model_code   = '0;
        model_valid  = 1'b0;
        ideal        = -1;
        for (int p = 7; p <= 16; p++)
            decision[p] = 1'bx;
    endtask

    task automatic model_edge();
        if (rst_n !== 1'b1)
            return;

        if (model_period >= 7)
            decision[model_period] = comp;

        if (model_period == 16) begin
            for (int bit_index = 0; bit_index < 10; bit_index++)
                model_code[9 - bit_index] = ~decision[7 + bit_index];
            ideal        = use_table ? 571 : ideal_code(vd_held);
            model_valid  = 1'b1;
            model_period = 1;
        end else begin
            model_valid  = 1'b0;
            model_period = model_period + 1;
        end
    endtask

    // group k moves at the end of period 14 - k, the LSB-down unit at the
    // end of period 15, and everything goes back to Vcm at the end of 16
    task automatic model_outputs();
        want_sample   = (model_period <= 6);
        want_autozero = (model_period <= 5);
        want_compare  = (model_period >= 7);

        for (int k = 0; k < 8; k++)
            if (model_period >= 15 - k) begin
                want_up[k]   = ~decision[14 - k];
                want_down[k] =  decision[14 - k];
            end else begin
                want_up[k]   = 1'b0;
                want_down[k] = 1'b0;
            end

        want_lsb_p = (model_period == 16) &&  decision[15];
        want_lsb_n = (model_period == 16) && !decision[15];
        if (model_period == 16 && $isunknown(decision[15])) begin
            want_lsb_p = 1'bx;
            want_lsb_n = 1'bx;
        end
    endtask

    // --------------------------------------------------------------------------
    // Latch
    // --------------------------------------------------------------------------
    // It decides on the rising edge of clk AND compare and holds its output
    // only until just after the falling edge. It is unknown otherwise, so a
    // register taken on the wrong edge shows up as X.

    always @(posedge clk)
        if (compare !== 1'b0)
            comp <= #(LATCH_NS) (compare !== 1'b1) ? 1'bx :
                                use_table          ? COMP_571[16 - model_period] :
                                                     decide();

    always @(negedge clk)
        comp <= #(HOLD_NS) 1'bx;

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic fail(input string what, input logic [9:0] got, input logic [9:0] want);
        failures++;
        if (failures <= MAX_SHOWN)
            $display("FAIL %0t period %0d: %s is %b, expected %b",
                     $time, model_period, what, got, want);
    endtask

    task automatic check(input string what, input logic [9:0] got, input logic [9:0] want);
        checks++;
        if (got !== want)
            fail(what, got, want);
    endtask

    // Driver code: 00 Vcm, 10 Vref, 01 ground, 11 never
    task automatic check_encoding();
        for (int k = 0; k < 8; k++) begin
            checks++;
            if (!legal(up[k], down[k]))
                fail($sformatf("group %0d drive", k), {up[k], down[k]}, 2'b00);
            checks++;
            if ((sample !== 1'b0 || model_period < 15 - k) && {up[k], down[k]} !== 2'b00)
                fail($sformatf("idle group %0d", k), {up[k], down[k]}, 2'b00);
        end

        checks++;
        if ({lsb_down_p, lsb_down_n} === 2'b11 || $isunknown({lsb_down_p, lsb_down_n}))
            fail("LSB-down pair", {lsb_down_p, lsb_down_n}, 2'b00);
        checks++;
        if (model_period != 16 && {lsb_down_p, lsb_down_n} !== 2'b00)
            fail("idle LSB-down pair", {lsb_down_p, lsb_down_n}, 2'b00);
    endtask

    task automatic check_outputs();
        model_outputs();
        check("sample",     sample,     want_sample);
        check("autozero",   autozero,   want_autozero);
        check("compare",    compare,    want_compare);
        check("up",         up,         want_up);
        check("down",       down,       want_down);
        check("lsb_down_p", lsb_down_p, want_lsb_p);
        check("lsb_down_n", lsb_down_n, want_lsb_n);
        check("code",       code,       model_code);
        check("valid",      valid,      model_valid);
        check_encoding();
    endtask

    // code against the input, once a conversion
    task automatic check_ideal();
        if (model_period == 1 && model_valid && ideal >= 0) begin
            check($sformatf("code for %0d", ideal), code, 10'(ideal));
            ideal = -1;
        end
    endtask

    // --------------------------------------------------------------------------
    // Clock periods
    // --------------------------------------------------------------------------
    // One period in 1 ns steps from its falling edge, with checks in each
    // half. Reset may be pulled or released at a given step.

    realtime period_start;

    task automatic tick(input int assert_at = -1, input int release_at = -1);
        model_edge();
        period_start = $realtime;
        clk = 1'b0;

        for (int step = 0; step < 100; step++) begin
            if (step == assert_at) begin
                rst_n = 1'b0;
                model_reset();
            end
            if (step == release_at)
                rst_n = 1'b1;
            if (step == 50)
                clk = 1'b1;
            #1;
            if (step == 25)
                check_ideal();
            if (step == 25 || step == 95 || step == assert_at)
                check_outputs();
        end
    endtask

    task automatic ticks(input int count);
        repeat (count)
            tick();
    endtask

    // from the end of period 16 to the end of the next period 16
    task automatic convert(input real v);
        vd = v;
        ticks(16);
    endtask

    task automatic finish_conversion(input real v);
        vd = v;
        do
            tick();
        while (model_period != 16);
    endtask

    // a conversion interrupted in period `period`, then one run from reset
    task automatic interrupt(input int period, input int at, input int hold, input real v);
        vd = 0.3;
        while (model_period != (period + 14) % 16 + 1)
            tick();
        tick(at);
        repeat (hold)
            tick();
        tick(-1, 70);
        finish_conversion(v);
    endtask

    function automatic real centre(input int c);
        return (real'(c) - 511.5) * LSB;
    endfunction

    // --------------------------------------------------------------------------
    // Known answers
    // --------------------------------------------------------------------------

    realtime    group_moved [8];
    realtime    lsb_n_rose;
    realtime    valid_rose;
    logic       watching = 1'b0;
    logic [7:0] up_seen;
    logic [7:0] down_seen;

    always @(up or down) begin
        for (int k = 0; k < 8; k++)
            if (watching && group_moved[k] < 0.0 &&
                {up[k], down[k]} !== {up_seen[k], down_seen[k]})
                group_moved[k] = $realtime;
        up_seen   = up;
        down_seen = down;
    end

    always @(posedge lsb_down_n)
        if (watching && lsb_n_rose < 0.0)
            lsb_n_rose = $realtime;

    always @(posedge valid)
        if (watching && valid_rose < 0.0)
            valid_rose = $realtime;

    task automatic check_time(input string what, input realtime got, input realtime want);
        checks++;
        if (got != want) begin
            failures++;
            if (failures <= MAX_SHOWN)
                $display("FAIL %s at %0.1f ns, expected %0.1f ns", what, got, want);
        end
    endtask

    task automatic known_answers();
        realtime start;

        tick();
        start     = period_start;
        use_table = 1'b1;
        watching  = 1'b1;
        for (int k = 0; k < 8; k++)
            group_moved[k] = -1.0;
        lsb_n_rose = -1.0;
        valid_rose = -1.0;

        ticks(15);
        tick();
        watching  = 1'b0;
        use_table = 1'b0;

        check("code 571", code, 10'd571);
        for (int k = 0; k < 8; k++)
            check_time($sformatf("group %0d move", k), group_moved[k], start + (14 - k) * 100.0);
        check_time("lsb_down_n rise", lsb_n_rose, start + 15 * 100.0);
        check_time("valid rise", valid_rose, start + 16 * 100.0);
        ticks(15);
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);
        model_reset();

        // power-up: reset takes hold with no clock edge
        #1 rst_n = 1'b0;
        #10;
        check_outputs();
        #39;
        ticks(2);
        tick(-1, 70);
        finish_conversion(centre(700));

        known_answers();

        // every code at its centre, and both clips
        for (int c = 0; c < 1024; c++)
            convert(centre(c));
        convert(-VREF - 10.0 * LSB);
        convert(VREF + 10.0 * LSB);

        // reset in sampling, in the bit periods, in D9, in D10 and with valid
        interrupt(4,  30, 1, centre(100));
        interrupt(10, 30, 2, centre(911));
        interrupt(12, 60, 0, centre(512));
        interrupt(15, 60, 1, centre(511));
        interrupt(16, 97, 1, centre(3));
        interrupt(1,  40, 1, centre(1020));
        convert(centre(571));
        tick();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20ms;
        $fatal(1, "bench did not finish");
    end

endmodule
