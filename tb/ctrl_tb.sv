`timescale 1ns / 1ps

module ctrl_tb;

    localparam int PERIOD = 50_000;
    localparam int WARM = 20;
    localparam int CONV = 4096;

    logic        ckc = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b1;
    logic        d = 1'b0;
    logic [7:0]  trim = 8'd0;
    logic        pre, run, int_rst, bs, pd, valid;
    logic [7:0]  sel;
    logic [11:0] dout;

    bhatherm_ctrl dut (
        .ckc(ckc), .rst_n(rst_n), .en(en), .d(d), .trim(trim),
        .pre(pre), .run(run), .int_rst(int_rst), .bs(bs), .sel(sel), .pd(pd), .dout(dout),
        .valid(valid)
    );

    int failures = 0;
    int unknowns = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t: %s", $time, what);
    endtask

    // first-order modulator standing in for the analog loop
    int residue = 0;
    int step_dvbe = 1000;
    int step_vbe = 1700;

    // reference state
    bit  idle = 1'b1;
    int  index = 0;
    bit  warm = 1'b1;
    bit  applied = 1'b0;
    bit  ref_run = 1'b0;
    bit  ref_pre = 1'b0;
    int  ref_p = 0;
    int  ref_q = 0;
    int  ones = 0;
    int  expect_dout = -1;
    int  valid_count = 0;
    int  conversions = 0;
    int  dvbe_per_unit [8];
    int  pre_per_unit [8];

    function automatic int saturate(input int value);
        return value < 0 ? 0 : (value > 4095 ? 4095 : value);
    endfunction

    task automatic tick();
        #(PERIOD / 2 - 500);
        // comparator decision lands before ckc
        if (ref_run) begin
            residue += applied ? -step_vbe : step_dvbe;
        end
        d = residue > 0;
        #500;
        ckc = 1'b1;
        #(PERIOD / 2);
        ckc = 1'b0;
    endtask

    task automatic check_cycle(input bit expect_pre, input bit expect_run, input bit expect_rst,
                               input int unit);
        if (pre !== expect_pre) fail($sformatf("pre=%b index=%0d warm=%0d", pre, index, warm));
        if (run !== expect_run) fail($sformatf("run=%b index=%0d warm=%0d", run, index, warm));
        if (int_rst !== expect_rst) fail($sformatf("int_rst=%b index=%0d warm=%0d", int_rst, index, warm));
        if (sel !== 8'b1 << unit) fail($sformatf("sel=%b unit=%0d index=%0d", sel, unit, index));
        if (pd !== 1'b0) fail($sformatf("pd=%b index=%0d warm=%0d", pd, index, warm));
    endtask

    // reset values, which en low or rst_n low must give without a ckc edge
    task automatic check_idle(input string when);
        if ((^{pre, run, int_rst, bs, sel, pd, dout, valid}) === 1'bx) begin
            unknowns++;
            fail($sformatf("unknown output %s", when));
        end
        if (pre !== 1'b0 || run !== 1'b0 || int_rst !== 1'b1 || bs !== 1'b0 || sel !== 8'b1 ||
            pd !== 1'b1 || dout !== 12'd0 || valid !== 1'b0)
            fail($sformatf("not idle %s: pre=%b run=%b int_rst=%b bs=%b sel=%b pd=%b dout=%0d valid=%b",
                           when, pre, run, int_rst, bs, sel, pd, dout, valid));
    endtask

    // reference back to idle as soon as en or rst_n falls
    always @(negedge en or negedge rst_n) begin
        idle = 1'b1;
        index = 0;
        warm = 1'b1;
        applied = 1'b0;
        ref_run = 1'b0;
        ref_pre = 1'b0;
        ref_p = 0;
        ref_q = 0;
        ones = 0;
        expect_dout = -1;
    end

    // reference update at every ckc edge
    always @(posedge ckc) begin
        #100;
        if (!rst_n || !en) begin
            check_idle("at ckc");
        end else begin
            if (ref_run) begin
                ones += applied;
                if (!applied) begin
                    dvbe_per_unit[ref_p]++;
                    ref_p = (ref_p + 1) % 8;
                end
            end
            if (ref_pre) begin
                pre_per_unit[ref_q]++;
                ref_q = (ref_q + 1) % 8;
            end

            // bs stays in reset through the edge that ends idle
            applied = idle ? 1'b0 : d;
            idle = 1'b0;
            if (bs !== applied) fail($sformatf("bs=%b applied=%b index=%0d", bs, applied, index));

            if (warm && index == WARM) begin
                warm = 1'b0;
                index = 0;
            end else if (!warm && index == CONV) begin
                expect_dout = saturate(ones + $signed(trim));
                conversions++;
                index = 0;
            end
            if (!warm && index == 0) ones = 0;

            ref_pre = warm || (index % 10 == 0);
            ref_run = !ref_pre;
            check_cycle(ref_pre, ref_run, warm || index == 0, ref_run ? ref_p : ref_q);
            if (valid !== (!warm && index == 0 && expect_dout >= 0))
                fail($sformatf("valid=%b index=%0d", valid, index));
            if (valid === 1'b1) begin
                valid_count++;
                if (dout !== expect_dout)
                    fail($sformatf("dout=%0d expected %0d", dout, expect_dout));
            end
            index++;
        end
    end

    initial begin
        // reset values
        #100 rst_n = 1'b0;
        en = 1'b0;
        #1000;
        check_idle("in reset");
        rst_n = 1'b1;

        // pd stays high through reset release and while en is low
        repeat (3) tick();
        #200;
        check_idle("with en low after reset");
        en = 1'b1;
        trim = 8'sd17;

        // warm-up and two conversions
        repeat (WARM + 2 * CONV + 3) begin
            tick();
            if ((^{pre, run, int_rst, bs, sel, pd, dout, valid}) === 1'bx) unknowns++;
        end
        if (valid_count != 2) fail($sformatf("valid pulses %0d", valid_count));

        // dem shares
        for (int unit = 0; unit < 8; unit++) begin
            if (dvbe_per_unit[unit] < dvbe_per_unit[0] - 1 || dvbe_per_unit[unit] > dvbe_per_unit[0] + 1)
                fail($sformatf("dvbe packets of unit %0d: %0d vs %0d", unit, dvbe_per_unit[unit], dvbe_per_unit[0]));
            if (pre_per_unit[unit] < pre_per_unit[0] - 1 || pre_per_unit[unit] > pre_per_unit[0] + 1)
                fail($sformatf("pre-charges of unit %0d: %0d vs %0d", unit, pre_per_unit[unit], pre_per_unit[0]));
        end
        $display("conversion dout = %0d, ones = %0d", dout, expect_dout - 17);

        // en low acts without ckc, here in the low phase of a running clock
        #(PERIOD / 4);
        en = 1'b0;
        #1;
        check_idle("at once after en fell");
        repeat (2) tick();

        // warm-up again, then en low with ckc stopped
        en = 1'b1;
        repeat (5) tick();
        if (pd !== 1'b0 || pre !== 1'b1) fail("no warm-up after en rose");
        #(PERIOD / 4);
        en = 1'b0;
        #1;
        check_idle("at once after en fell with ckc stopped");
        #(10 * PERIOD);
        check_idle("after ten periods with en low and ckc stopped");

        // en high ahead of ckc: idle until ckc resumes, then a whole warm-up and conversion,
        // with trim saturating at the low end
        trim = 8'h80;
        step_dvbe = 10;
        step_vbe = 4000;
        residue = 0;
        valid_count = 0;
        en = 1'b1;
        #(2 * PERIOD);
        check_idle("with en high before ckc resumed");
        repeat (WARM + CONV + 3) tick();
        if (valid_count != 1 || dout !== 12'd0) fail($sformatf("low saturation dout=%0d", dout));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
