// ==============================================================================
// brurx_selftest_reset_tb.sv                  unknown outputs of the self-test
// ==============================================================================

`timescale 1ns/1ps

module brurx_selftest_reset_tb;

    localparam real PERIOD  = 1.25;
    localparam int  LATENCY = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic       rx_bit;
    logic       tx_bit;
    logic       test_pass;
    logic [7:0] test_errors;

    always #(PERIOD / 2) clk = ~clk;

    brurx_selftest dut (.*);

    // --------------------------------------------------------------------------
    // Loop back
    // --------------------------------------------------------------------------
    // rx_bit follows tx_bit by LATENCY cycles, or is forced unknown while
    // rx_unknown is set, as an unsettled dout from the adc bridge would be.

    logic [7:0] pipe       = 'x;
    bit         rx_unknown = 1;

    always @(posedge clk) begin
        pipe <= {pipe[6:0], tx_bit};
        #0.2 rx_bit = rx_unknown ? 1'bx : pipe[LATENCY - 1];
    end

    // --------------------------------------------------------------------------
    // Output monitor
    // --------------------------------------------------------------------------
    // Outputs are sampled on both clock edges once reset has been applied. The
    // check uses a reduction, because $isunknown of a concatenation reads true
    // on known bits in Icarus 13.

    bit reset_seen      = 0;
    int unknown_outputs = 0;
    int sampled         = 0;

    task automatic sample();
        if (reset_seen) begin
            sampled++;
            if ((^{tx_bit, test_pass, test_errors}) === 1'bx)
                unknown_outputs++;
        end
    endtask

    always @(posedge clk) #0.1 sample();
    always @(negedge clk) sample();

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    initial begin
        rst_n   = 1'bx;
        test_en = 1'bx;
        rx_bit  = 1'bx;
        #3;
        rst_n = 1'b0;
        #0.1;
        reset_seen = 1;

        // Reset with test mode off, then on
        test_en = 1'b0;
        repeat (20) @(negedge clk);
        test_en = 1'b1;
        repeat (20) @(negedge clk);

        // Release with unknown received bits
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        rx_unknown = 0;
        repeat (300) @(negedge clk);

        // Test mode off, on again, and reset
        test_en = 1'b0;
        repeat (10) @(negedge clk);
        test_en = 1'b1;
        rx_unknown = 1;
        repeat (50) @(negedge clk);
        rst_n = 1'b0;
        repeat (10) @(negedge clk);

        if (sampled < 800)
            unknown_outputs++;
        $display("sampled %0d edges, test_pass %b, test_errors %0d", sampled, test_pass, test_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
