// ==============================================================================
// brurx_loop_tb.sv                  self-test loop closed around the model
// ==============================================================================

`timescale 1ns/1ps

module brurx_loop_tb;

    localparam real PERIOD        = 1.25;
    localparam int  RUN_CYCLES    = 420;
    localparam int  EARLIEST_PASS = 2 + 16 + 16 + 127;
    localparam int  MAX_LATENCY   = 6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic       rx_bit;
    logic       tx_bit;
    logic       test_pass;
    logic [7:0] test_errors;

    always #(PERIOD / 2) clk = ~clk;

    brurx_selftest selftest (.*);

    // --------------------------------------------------------------------------
    // Channel model with dark diodes
    // --------------------------------------------------------------------------
    // The diodes carry the dark current of the photodiode, 61 nA/mm2 over
    // 30 x 30 um, plus what a case adds. dout reaches rx_bit through extra
    // bench flops, which stand for wiring of more cycles, and may be read
    // inverted.

    localparam real DARK = 55e-12;

    real  light_p  = 0.0;
    real  light_n  = 0.0;
    real  inp;
    real  inn;
    real  iref     = 20e-6;
    real  vdd      = 1.2;
    real  vss      = 0.0;
    logic dout;
    int   extra    = 0;
    bit   inverted = 0;
    logic [MAX_LATENCY+1:0] wiring;

    assign inp = DARK + light_p;
    assign inn = DARK + light_n;

    brurx_model model (
        .inp     (inp),
        .inn     (inn),
        .clk     (clk),
        .iref    (iref),
        .test_en (test_en),
        .tx_bit  (tx_bit),
        .dout    (dout),
        .vdd     (vdd),
        .vss     (vss)
    );

    always @(posedge clk)
        wiring <= {wiring[MAX_LATENCY:0], dout};

    always @* begin
        rx_bit = extra == 0 ? dout : wiring[extra - 1];
        if (inverted)
            rx_bit = ~rx_bit;
    end

    // --------------------------------------------------------------------------
    // Output monitor
    // --------------------------------------------------------------------------

    int   cycle      = 0;
    int   first_pass = -1;
    bit   pass_fell  = 0;
    logic last_pass  = 1'b0;

    always @(negedge clk) begin
        cycle <= test_en ? cycle + 1 : 0;
        if (test_en === 1'b1) begin
            if (test_pass === 1'b1 && first_pass < 0)
                first_pass = cycle;
            if (last_pass === 1'b1 && test_pass !== 1'b1)
                pass_fell = 1;
        end
        last_pass = test_pass;
    end

    // --------------------------------------------------------------------------
    // Helpers
    // --------------------------------------------------------------------------

    int failures = 0;

    task automatic check(input string name, input bit condition);
        if (condition) begin
            $display("  ok    %s", name);
        end else begin
            failures++;
            $display("  FAIL  %s: test_pass %b, test_errors %0d, first pass at cycle %0d", name, test_pass,
                     test_errors, first_pass);
        end
    endtask

    function automatic int found_latency();
        for (int k = 1; k <= MAX_LATENCY; k++)
            if (selftest.latency == (1 << (k - 1)))
                return k;
        return 0;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic begin_case(input string name, input int delay, input bit invert, input real offset);
        $display("case %s", name);
        @(negedge clk);
        test_en  = 1'b0;
        rst_n    = 1'b0;
        extra    = delay;
        inverted = invert;
        light_p  = offset > 0.0 ? offset : 0.0;
        light_n  = offset < 0.0 ? -offset : 0.0;
        iref     = 20e-6;
        cycles(20);
        rst_n = 1'b1;
        cycles(4);
        first_pass = -1;
        pass_fell  = 0;
        test_en    = 1'b1;
    endtask

    task automatic expect_pass(input string name);
        cycles(RUN_CYCLES);
        check({name, ": passes with zero errors"}, test_pass === 1'b1 && test_errors === 8'd0 && !pass_fell);
        check({name, ": no pass before 127 compared bits"}, first_pass >= EARLIEST_PASS);
    endtask

    task automatic expect_dead(input string name);
        cycles(RUN_CYCLES);
        check({name, ": never passes, 255 errors"}, test_pass === 1'b0 && test_errors === 8'd255 && first_pass < 0);
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    initial begin
        int own_latency;

        rst_n   = 1'b0;
        test_en = 1'b0;

        // Good loop at its own latency and with wiring of more cycles, up to
        // the longest latency that the checker searches
        begin_case("good loop", 0, 0, 0.0);
        expect_pass("good loop");
        own_latency = found_latency();
        check($sformatf("own latency of %0d cycles lies in 1 to %0d", own_latency, MAX_LATENCY),
              own_latency >= 1 && own_latency <= MAX_LATENCY);
        for (int delay = 1; own_latency + delay <= MAX_LATENCY; delay++) begin
            begin_case($sformatf("good loop, %0d extra cycles", delay), delay, 0, 0.0);
            expect_pass($sformatf("%0d extra cycles", delay));
            check($sformatf("%0d extra cycles: locks at latency %0d", delay, own_latency + delay),
                  found_latency() == own_latency + delay);
        end
        begin_case("good loop, one cycle past the search", MAX_LATENCY + 1 - own_latency, 0, 0.0);
        expect_dead("one cycle past the search");

        // Steady light, 1 uA of each sign and 4 uA on one rail
        begin_case("1 uA differential held", 0, 0, 1e-6);
        expect_pass("1 uA differential");
        begin_case("-1 uA differential held", 0, 0, -1e-6);
        expect_pass("-1 uA differential");
        begin_case("4 uA on rail n held", 0, 0, -4e-6);
        expect_pass("4 uA on rail n");

        // Light that overrides the injected current
        begin_case("20 uA on rail p, stuck at 1", 0, 0, 20e-6);
        expect_dead("stuck at 1");
        begin_case("20 uA on rail n, stuck at 0", 0, 0, -20e-6);
        expect_dead("stuck at 0");

        // dout read inverted
        begin_case("inverted dout", 0, 1, 0.0);
        expect_dead("inverted dout");

        // No reference current
        begin_case("no iref", 0, 0, 0.0);
        iref = 0.0;
        expect_dead("no iref");

        // A light pulse after pass
        begin_case("light pulse after pass", 0, 0, 0.0);
        cycles(RUN_CYCLES);
        check("pass before the pulse", test_pass === 1'b1 && test_errors === 8'd0);
        light_p = 30e-6;
        cycles(2);
        light_p = 0.0;
        cycles(100);
        check("the pulse is counted and drops pass", test_pass === 1'b0 && test_errors > 8'd0 && test_errors < 8'd4);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200us;
        $display("bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
