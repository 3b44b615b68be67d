// ==============================================================================
// brurx_selftest_tb.sv                    self-checking bench of the self-test
// ==============================================================================

`timescale 1ns/1ps

module brurx_selftest_tb;

    localparam real PERIOD          = 1.25;
    localparam int  NOMINAL_LATENCY = 3;
    localparam int  RUN_CYCLES      = 420;
    localparam int  EARLIEST_PASS   = 2 + 16 + 16 + 127;
    localparam int  LATEST_NO_LOCK  = 2 + 16 + 127 + 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic       rx_bit;
    logic       tx_bit;
    logic       test_pass;
    logic [7:0] test_errors;

    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    brurx_selftest dut (.*);

    // --------------------------------------------------------------------------
    // Channel model
    // --------------------------------------------------------------------------
    // rx_bit follows tx_bit by latency cycles and changes 0.2 ns after the edge,
    // as the retimed dout does. Bits before test_en and the first complemented
    // ones stand for decisions made before the injected current arrived.

    typedef enum {GOOD, INVERTED, STUCK_0, STUCK_1, UNKNOWN} channel_t;

    channel_t   channel      = GOOD;
    int         latency      = NOMINAL_LATENCY;
    int         complemented = 0;
    int         flips        = 0;
    int         received     = 0;
    logic [7:0] pipe         = '0;

    function automatic logic channel_output();
        logic value;
        value = pipe[latency - 1];
        if (!test_en || received <= complemented)
            value = ~value;
        if (flips > 0) begin
            value = ~value;
            flips--;
        end
        case (channel)
            GOOD:     return value;
            INVERTED: return ~value;
            STUCK_0:  return 1'b0;
            STUCK_1:  return 1'b1;
            default:  return 1'bx;
        endcase
    endfunction

    always @(posedge clk) begin
        pipe     <= {pipe[6:0], tx_bit};
        received <= test_en ? received + 1 : 0;
        #0.2 rx_bit = channel_output();
    end

    // --------------------------------------------------------------------------
    // Output monitor
    // --------------------------------------------------------------------------

    int   cycle      = 0;
    int   first_pass = -1;
    bit   pass_fell  = 0;
    bit   count_fell = 0;
    logic last_pass  = 1'b0;
    logic [7:0] last_errors = '0;

    always @(negedge clk) begin
        cycle <= test_en ? cycle + 1 : 0;
        if (test_en === 1'b1) begin
            if (test_pass === 1'b1 && first_pass < 0)
                first_pass = cycle;
            if (last_pass === 1'b1 && test_pass !== 1'b1)
                pass_fell = 1;
            if (test_errors < last_errors)
                count_fell = 1;
        end
        last_pass   = test_pass;
        last_errors = test_errors;
    end

    // --------------------------------------------------------------------------
    // Helpers
    // --------------------------------------------------------------------------

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            $display("  ok    %s", name);
        end else begin
            failures++;
            $display("  FAIL  %s: %s", name, detail);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic begin_case(input string name, input channel_t kind, input int delay, input int first_bits);
        $display("case %s", name);
        @(negedge clk);
        test_en      = 1'b0;
        rst_n        = 1'b0;
        channel      = kind;
        latency      = delay;
        complemented = first_bits;
        flips        = 0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        first_pass = -1;
        pass_fell  = 0;
        count_fell = 0;
        test_en    = 1'b1;
    endtask

    task automatic wait_pass(input int limit);
        int waited = 0;
        while (test_pass !== 1'b1 && waited < limit) begin
            cycles(1);
            waited++;
        end
    endtask

    function automatic string outputs();
        return $sformatf("test_pass %b, test_errors %0d, first pass at cycle %0d", test_pass, test_errors, first_pass);
    endfunction

    task automatic expect_pass(input string name);
        check({name, " passes with zero errors"}, test_pass === 1'b1 && test_errors === 8'd0 && !pass_fell, outputs());
        check({name, " passes no earlier than 127 compared bits"}, first_pass >= EARLIEST_PASS, outputs());
    endtask

    task automatic expect_dead(input string name);
        check({name, " reads 255 within the search limit"}, test_errors === 8'd255 && first_pass < 0, outputs());
        cycles(RUN_CYCLES - LATEST_NO_LOCK);
        check({name, " never passes and stays at 255"}, test_pass === 1'b0 && test_errors === 8'd255 && first_pass < 0,
              outputs());
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    logic expected_bits [0:260];
    logic sent_bits     [0:299];

    initial begin
        int first_zero;
        int mismatches;
        int ones;

        rst_n   = 1'b0;
        test_en = 1'b0;
        rx_bit  = 1'b0;

        // Generator against x^7 + x^6 + 1 from 1111111
        begin_case("generator", GOOD, NOMINAL_LATENCY, 0);
        for (int n = 0; n < 300; n++) begin
            cycles(1);
            sent_bits[n] = tx_bit;
        end
        for (int n = 0; n < 261; n++)
            expected_bits[n] = n < 7 ? 1'b1 : expected_bits[n - 6] ^ expected_bits[n - 7];
        first_zero = -1;
        for (int n = 299; n >= 0; n--)
            if (sent_bits[n] === 1'b0)
                first_zero = n;
        mismatches = 0;
        ones       = 0;
        if (first_zero >= 7 && first_zero + 254 <= 299)
            for (int n = 0; n < 254; n++) begin
                if (sent_bits[first_zero - 7 + n] !== expected_bits[n])
                    mismatches++;
                if (n < 127 && sent_bits[first_zero - 7 + n] === 1'b1)
                    ones++;
            end
        check("seed of seven ones", first_zero >= 7 && first_zero < 20, $sformatf("first zero at bit %0d", first_zero));
        check("two periods of PRBS7", first_zero >= 7 && mismatches == 0 && ones == 64,
              $sformatf("%0d mismatches, %0d ones in a period", mismatches, ones));

        // Good channel at every latency
        for (int delay = 1; delay <= 6; delay++) begin
            begin_case($sformatf("good channel, latency %0d", delay), GOOD, delay, 0);
            cycles(RUN_CYCLES);
            expect_pass($sformatf("latency %0d", delay));
        end

        // Decisions ahead of the injected current
        begin_case("first 4 bits complemented", GOOD, NOMINAL_LATENCY, 4);
        cycles(RUN_CYCLES);
        expect_pass("first 4 bits complemented");

        begin_case("first 24 bits complemented, latency 3", GOOD, NOMINAL_LATENCY, 24);
        cycles(RUN_CYCLES);
        expect_pass("first 24 bits complemented, latency 3");

        begin_case("first 24 bits complemented, latency 6", GOOD, 6, 24);
        cycles(RUN_CYCLES);
        expect_pass("first 24 bits complemented, latency 6");

        // One error after the pattern
        begin_case("one error after bit 127", GOOD, NOMINAL_LATENCY, 0);
        wait_pass(RUN_CYCLES);
        check("pass before the error", test_pass === 1'b1 && test_errors === 8'd0, outputs());
        cycles(10);
        flips = 1;
        cycles(10);
        check("one error drops pass and counts 1", test_pass === 1'b0 && test_errors === 8'd1, outputs());
        cycles(200);
        check("pass stays low after the error", test_pass === 1'b0 && test_errors === 8'd1 && !count_fell, outputs());

        // Count of separate errors
        begin_case("three separate errors", GOOD, 2, 0);
        wait_pass(RUN_CYCLES);
        for (int k = 0; k < 3; k++) begin
            cycles(30);
            flips = 1;
        end
        cycles(10);
        check("three errors count 3", test_pass === 1'b0 && test_errors === 8'd3, outputs());

        // Dead channels
        begin_case("stuck at 0", STUCK_0, NOMINAL_LATENCY, 0);
        cycles(LATEST_NO_LOCK);
        expect_dead("stuck at 0");

        begin_case("stuck at 1", STUCK_1, NOMINAL_LATENCY, 0);
        cycles(LATEST_NO_LOCK);
        expect_dead("stuck at 1");

        begin_case("inverted", INVERTED, NOMINAL_LATENCY, 0);
        cycles(LATEST_NO_LOCK);
        expect_dead("inverted");

        begin_case("unknown", UNKNOWN, NOMINAL_LATENCY, 0);
        cycles(LATEST_NO_LOCK);
        expect_dead("unknown");

        // Counter saturation
        begin_case("saturation", GOOD, NOMINAL_LATENCY, 0);
        wait_pass(RUN_CYCLES);
        channel = INVERTED;
        cycles(100);
        check("errors count up after lock", test_errors > 8'd90 && test_errors < 8'd255, outputs());
        cycles(300);
        check("counter saturates at 255", test_errors === 8'd255 && !count_fell && test_pass === 1'b0, outputs());

        // Zero state after an upset
        begin_case("zero state reseeds", GOOD, NOMINAL_LATENCY, 0);
        wait_pass(RUN_CYCLES);
        dut.prbs = '0;
        ones = 0;
        for (int n = 0; n < 127; n++) begin
            cycles(1);
            if (n >= 1 && tx_bit === 1'b1)
                ones++;
        end
        check("generator resumes after a zero state", ones >= 60, $sformatf("%0d ones in 126 bits", ones));
        check("loop still passes after reseed", test_pass === 1'b1 && test_errors === 8'd0, outputs());

        // test_en low holds reset
        $display("case test_en low");
        @(negedge clk);
        test_en = 1'b0;
        rst_n   = 1'b1;
        channel = GOOD;
        latency = NOMINAL_LATENCY;
        mismatches = 0;
        for (int n = 0; n < 300; n++) begin
            cycles(1);
            if (test_pass !== 1'b0 || test_errors !== 8'd0 || tx_bit !== 1'b1)
                mismatches++;
        end
        check("outputs held at reset while test_en is low", mismatches == 0, $sformatf("%0d cycles out of reset", mismatches));

        begin_case("test_en falls after pass", GOOD, NOMINAL_LATENCY, 0);
        wait_pass(RUN_CYCLES);
        flips = 1;
        cycles(5);
        check("error counted before test_en falls", test_errors === 8'd1, outputs());
        test_en = 1'b0;
        cycles(1);
        check("test_en low clears the outputs", test_pass === 1'b0 && test_errors === 8'd0 && tx_bit === 1'b1, outputs());

        begin_case("rst_n falls after errors", INVERTED, NOMINAL_LATENCY, 0);
        cycles(RUN_CYCLES);
        rst_n = 1'b0;
        cycles(1);
        check("rst_n low clears the outputs", test_pass === 1'b0 && test_errors === 8'd0 && tx_bit === 1'b1, outputs());

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100us;
        $display("bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
