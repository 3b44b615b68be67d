// ==============================================================================
// brurx_selftest.sv                     PRBS7 self-test of the receiver channel
// ==============================================================================

`timescale 1ns/1ps

module brurx_selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       rx_bit,
    output logic       tx_bit,
    output logic       test_pass,
    output logic [7:0] test_errors
);

    localparam logic [6:0] SEED         = 7'b1111111;
    localparam int         MAX_LATENCY  = 6;
    localparam int         HOLD_OFF     = 16;
    localparam int         LOCK_MATCHES = 16;
    localparam int         SEARCH_LIMIT = 127;
    localparam int         PATTERN_BITS = 127;
    localparam int         PATTERN_ONES = 64;
    localparam int         LONGEST_RUN  = 7;

    typedef enum logic [1:0] {
        HOLD,
        SEARCH,
        LOCKED,
        NO_LOCK
    } phase_t;

    // --------------------------------------------------------------------------
    // Reset release
    // --------------------------------------------------------------------------
    // Reset is asserted at once and released through two flops, so every flop
    // below leaves reset on the same edge and the generator can never start
    // from a half-loaded seed.

    logic       arm_n;
    logic [1:0] release_sync;
    logic       reset_n;

    assign arm_n   = rst_n & test_en;
    assign reset_n = release_sync[1];

    always_ff @(posedge clk or negedge arm_n)
        if (!arm_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    // --------------------------------------------------------------------------
    // Generator
    // --------------------------------------------------------------------------
    // x^7 + x^6 + 1. A zero state can only come from an upset, and would send
    // zeros for ever, so it is reseeded.

    logic [6:0] prbs;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)         prbs <= SEED;
        else if (prbs == '0)  prbs <= SEED;
        else                  prbs <= {prbs[5:0], prbs[6] ^ prbs[5]};

    assign tx_bit = prbs[6];

    // --------------------------------------------------------------------------
    // Sent bits and generator watch
    // --------------------------------------------------------------------------
    // sent[k] is the bit that tx_bit carried k cycles before the present one.
    // PRBS7 never holds a level for more than 7 bits, so a longer run marks a
    // dead generator, which must never pass.

    logic [MAX_LATENCY:1] sent;
    logic [MAX_LATENCY:1] sent_next;
    logic [2:0]           tx_run;
    logic                 generator_stuck;

    assign sent_next = {sent[MAX_LATENCY-1:1], tx_bit};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sent            <= '0;
            tx_run          <= '0;
            generator_stuck <= 1'b0;
        end else begin
            sent <= sent_next;
            if (tx_bit != sent[1])
                tx_run <= '0;
            else if (tx_run != 3'(LONGEST_RUN))
                tx_run <= tx_run + 3'd1;
            if (tx_run == 3'(LONGEST_RUN))
                generator_stuck <= 1'b1;
        end

    // --------------------------------------------------------------------------
    // Latency search
    // --------------------------------------------------------------------------
    // Each latency counts its run of received bits equal to the delayed sent
    // bits. The === compare makes an unknown rx_bit a mismatch. The full runs
    // are registered twice, as matched and then as lock_ready and lock_latency,
    // so the run compares and the choice of latency each take a cycle of their
    // own at 800 MHz. The lock then comes one cycle after the 16th match.

    phase_t               phase;
    logic [4:0]           hold_count;
    logic [6:0]           search_count;
    logic [4:0]           match_run [1:MAX_LATENCY];
    logic [MAX_LATENCY:1] matched;
    logic [2:0]           latency;
    logic                 found;
    logic [2:0]           found_latency;
    logic                 lock_ready;
    logic [2:0]           lock_latency;

    always_comb begin
        found         = 1'b0;
        found_latency = 3'd1;
        for (int k = MAX_LATENCY; k >= 1; k--)
            if (matched[k]) begin
                found         = 1'b1;
                found_latency = 3'(k);
            end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int k = 1; k <= MAX_LATENCY; k++)
                match_run[k] <= '0;
            matched      <= '0;
            lock_ready   <= 1'b0;
            lock_latency <= 3'd1;
        end else begin
            lock_ready   <= found;
            lock_latency <= found_latency;
            for (int k = 1; k <= MAX_LATENCY; k++)
                if (phase != SEARCH || rx_bit !== sent[k]) begin
                    match_run[k] <= '0;
                    matched[k]   <= 1'b0;
                end else if (!matched[k]) begin
                    match_run[k] <= match_run[k] + 5'd1;
                    matched[k]   <= match_run[k] == 5'(LOCK_MATCHES - 1);
                end
        end

    // --------------------------------------------------------------------------
    // Phase
    // --------------------------------------------------------------------------
    // A search that finds no latency within SEARCH_LIMIT cycles ends in
    // NO_LOCK, where the error count reads 255.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase        <= HOLD;
            hold_count   <= '0;
            search_count <= '0;
            latency      <= 3'd1;
        end else if (generator_stuck) begin
            phase <= NO_LOCK;
        end else begin
            case (phase)
                HOLD: begin
                    hold_count <= hold_count + 5'd1;
                    if (hold_count == 5'(HOLD_OFF - 1))
                        phase <= SEARCH;
                end
                SEARCH: begin
                    search_count <= search_count + 7'd1;
                    if (lock_ready) begin
                        phase   <= LOCKED;
                        latency <= lock_latency;
                    end else if (search_count == 7'(SEARCH_LIMIT - 1)) begin
                        phase <= NO_LOCK;
                    end
                end
                default: ;
            endcase
        end

    // --------------------------------------------------------------------------
    // Checker
    // --------------------------------------------------------------------------
    // The error bit is registered ahead of the counter to keep the compare and
    // the 8-bit increment in separate cycles. expected is registered from the
    // sent bits one cycle on, which keeps the latency mux out of the compare
    // and the ones count. It holds sent[latency] in every cycle but the first
    // after the lock, which checking leaves out. window_full is registered
    // with the count and equals compared == PATTERN_BITS, and error_full
    // equals error_count == 255, which keeps the compares out of the enables.
    // counting and error_step are the registered enables of the two counts.
    // They equal checking && !window_full and error_bit && !error_full, so
    // each fanout starts at a flop.

    logic       expected;
    logic       checking;
    logic       counting;
    logic       window_full;
    logic       error_bit;
    logic [6:0] compared;
    logic [6:0] ones;
    logic [7:0] error_count;
    logic       error_full;
    logic       error_step;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            expected <= 1'b0;
            checking <= 1'b0;
            counting <= 1'b0;
        end else begin
            expected <= sent_next[latency];
            checking <= phase == LOCKED;
            counting <= phase == LOCKED && !window_full && !(counting && compared == 7'(PATTERN_BITS - 1));
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            error_bit   <= 1'b0;
            compared    <= '0;
            window_full <= 1'b0;
            ones        <= '0;
            error_count <= '0;
            error_full  <= 1'b0;
            error_step  <= 1'b0;
            test_pass   <= 1'b0;
        end else begin
            error_bit  <= checking && rx_bit !== expected;
            error_step <= checking && rx_bit !== expected && phase != NO_LOCK && !error_full
                          && !(error_step && error_count == 8'hFE);

            if (counting) begin
                compared    <= compared + 7'd1;
                window_full <= compared == 7'(PATTERN_BITS - 1);
                ones        <= ones + 7'(expected);
            end

            if (phase == NO_LOCK) begin
                error_count <= 8'hFF;
                error_full  <= 1'b1;
            end else if (error_step) begin
                error_count <= error_count + 8'd1;
                error_full  <= error_count == 8'hFE;
            end

            test_pass <= checking && window_full && ones == 7'(PATTERN_ONES)
                         && error_count == '0 && !error_bit;
        end

    assign test_errors = error_count;

endmodule
