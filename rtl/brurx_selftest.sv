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

    // --------------------------------------------------------------------------
    // Counter states
    // --------------------------------------------------------------------------
    // The phase timer and the window counts run as LFSRs, which step with one
    // or two gates and carry no chain through the cycle. A count is read by comparing the state against
    // the state that many steps from the start, worked out here.

    localparam logic [6:0] COUNT_START = 7'b1111111;
    localparam logic [7:0] TIMER_START = 8'b11111111;

    function automatic logic [6:0] count_step(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    function automatic logic [6:0] count_state(input int steps);
        logic [6:0] state;
        state = COUNT_START;
        for (int n = 0; n < steps; n++)
            state = count_step(state);
        return state;
    endfunction

    // x^8 + x^6 + x^5 + x^4 + 1
    function automatic logic [7:0] timer_step(input logic [7:0] state);
        return {state[6:0], state[7] ^ state[5] ^ state[4] ^ state[3]};
    endfunction

    function automatic logic [7:0] timer_state(input int steps);
        logic [7:0] state;
        state = TIMER_START;
        for (int n = 0; n < steps; n++)
            state = timer_step(state);
        return state;
    endfunction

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
    // zeros for ever, so it is reseeded. The zero state is registered first
    // as prbs_zero, which keeps the 7-bit compare and the reseed in separate
    // cycles, so the generator sends one more zero before the seed.

    logic [6:0] prbs;
    logic       prbs_zero;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            prbs      <= SEED;
            prbs_zero <= 1'b0;
        end else begin
            prbs      <= prbs_zero ? SEED : {prbs[5:0], prbs[6] ^ prbs[5]};
            prbs_zero <= prbs == '0 && !prbs_zero;
        end

    assign tx_bit = prbs[6];

    // --------------------------------------------------------------------------
    // Sent and received bits
    // --------------------------------------------------------------------------
    // sent[k] is the bit that tx_bit carried k cycles before the present one.
    // rx_bit is registered before the checker's compare, so received answers
    // sent[latency + 1]. The search compares rx_bit with each sent[k] as it
    // comes in and registers the results in rx_agrees, so that no flop feeds
    // all the latencies. The === compare makes an unknown rx_bit a mismatch.
    // PRBS7 never holds a level for more than 7 bits, so a longer run marks
    // a dead generator, which must never pass. The run is registered as
    // run_ones and run_zeros ahead of generator_stuck.

    logic [MAX_LATENCY+1:1] sent;
    logic                   received;
    logic [MAX_LATENCY:1]   rx_agrees;
    logic                   run_ones;
    logic                   run_zeros;
    logic                   generator_stuck;
    logic [LONGEST_RUN:0]   last_sent;

    assign last_sent = {sent[LONGEST_RUN:1], tx_bit};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sent            <= '0;
            received        <= 1'b0;
            rx_agrees       <= '0;
            run_ones        <= 1'b0;
            run_zeros       <= 1'b0;
            generator_stuck <= 1'b0;
        end else begin
            sent            <= {sent[MAX_LATENCY:1], tx_bit};
            received        <= rx_bit;
            for (int k = 1; k <= MAX_LATENCY; k++)
                rx_agrees[k] <= rx_bit === sent[k];
            run_ones        <= &last_sent;
            run_zeros       <= ~|last_sent;
            generator_stuck <= generator_stuck || run_ones || run_zeros;
        end

    // --------------------------------------------------------------------------
    // Phase timer
    // --------------------------------------------------------------------------
    // timer runs from the reset release. hold_end and search_end rise one
    // cycle ahead of the edges that end the hold-off and the search, which
    // come one cycle late for the registered rx_bit, so that HOLD_OFF received
    // bits are skipped and SEARCH_LIMIT searched. The flags rise again each
    // time the timer wraps, after 255 cycles, when held and the phase flops
    // have moved on and ignore them.

    localparam int SEARCH_START = HOLD_OFF + 1;
    localparam int SEARCH_STOP  = SEARCH_START + SEARCH_LIMIT;

    localparam logic [7:0] HOLD_END_STATE   = timer_state(SEARCH_START - 2);
    localparam logic [7:0] SEARCH_END_STATE = timer_state(SEARCH_STOP - 2);

    logic [7:0] timer;
    logic       hold_end;
    logic       search_end;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            timer      <= TIMER_START;
            hold_end   <= 1'b0;
            search_end <= 1'b0;
        end else begin
            timer      <= timer_step(timer);
            hold_end   <= timer == HOLD_END_STATE;
            search_end <= timer == SEARCH_END_STATE;
        end

    // --------------------------------------------------------------------------
    // Latency search
    // --------------------------------------------------------------------------
    // Each latency counts its run of received bits equal to the delayed sent
    // bits. The full runs are registered twice, as matched and then as
    // lock_ready, lock_latency and shorter_matched, so the run compares and
    // the choice of latency each take a cycle of their own at 800 MHz. The
    // lock then comes one cycle after the 16th match, and takes the shortest
    // latency that matched.

    logic [3:0]           match_run [1:MAX_LATENCY];
    logic [MAX_LATENCY:1] agree;
    logic [MAX_LATENCY:1] matched;
    logic [MAX_LATENCY:1] shorter;
    logic                 lock_ready;
    logic [MAX_LATENCY:1] lock_latency;
    logic [MAX_LATENCY:1] shorter_matched;
    logic                 searching;

    always_comb begin
        agree      = {MAX_LATENCY{searching}} & rx_agrees;
        shorter[1] = 1'b0;
        for (int k = 2; k <= MAX_LATENCY; k++)
            shorter[k] = shorter[k - 1] || matched[k - 1];
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int k = 1; k <= MAX_LATENCY; k++)
                match_run[k] <= '0;
            matched         <= '0;
            lock_ready      <= 1'b0;
            lock_latency    <= '0;
            shorter_matched <= '0;
        end else begin
            lock_ready      <= |matched;
            lock_latency    <= matched;
            shorter_matched <= shorter;
            for (int k = 1; k <= MAX_LATENCY; k++)
                if (!agree[k]) begin
                    match_run[k] <= '0;
                    matched[k]   <= 1'b0;
                end else begin
                    match_run[k] <= match_run[k] + 4'd1;
                    matched[k]   <= matched[k] || match_run[k] == 4'(LOCK_MATCHES - 1);
                end
        end

    // --------------------------------------------------------------------------
    // Phase
    // --------------------------------------------------------------------------
    // One flop a phase. A search that finds no latency within SEARCH_LIMIT
    // cycles ends in no_lock, where the error count reads 255. latency is
    // one-hot over 1 to MAX_LATENCY.

    logic                 held;
    logic                 locked;
    logic                 no_lock;
    logic                 lock_now;
    logic [MAX_LATENCY:1] latency;

    assign lock_now = searching && lock_ready;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            held      <= 1'b0;
            searching <= 1'b0;
            locked    <= 1'b0;
            no_lock   <= 1'b0;
            latency   <= '0;
        end else begin
            held      <= held || hold_end;
            searching <= !generator_stuck && (!held && hold_end || searching && !lock_ready && !search_end);
            locked    <= !generator_stuck && (locked || lock_now);
            no_lock   <= generator_stuck || no_lock || searching && !lock_ready && search_end;
            if (lock_now)
                latency <= lock_latency & ~shorter_matched;
        end

    // --------------------------------------------------------------------------
    // Checker
    // --------------------------------------------------------------------------
    // The error bit is registered ahead of the counter to keep the compare and
    // the 8-bit increment in separate cycles. expected is registered from the
    // sent bits one cycle on, which keeps the latency mux out of the compare
    // and the ones count. It holds sent[latency + 1] in every cycle but the
    // first after the lock, which checking leaves out.

    logic expected;
    logic checking;
    logic error_bit;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            expected  <= 1'b0;
            checking  <= 1'b0;
            error_bit <= 1'b0;
        end else begin
            expected  <= |(sent[MAX_LATENCY:1] & latency);
            checking  <= locked;
            error_bit <= checking && received !== expected;
        end

    // --------------------------------------------------------------------------
    // Reference window
    // --------------------------------------------------------------------------
    // compared and ones are LFSR counts. compared_last and ones_right are
    // registered with their counts and always equal compared == the state
    // after PATTERN_BITS - 1 steps and ones == the state after PATTERN_ONES
    // steps, which keeps the compares out of the enables. counting is the
    // registered enable of the window and equals checking && !window_full.

    localparam logic [6:0] BEFORE_LAST = count_state(PATTERN_BITS - 2);
    localparam logic [6:0] BEFORE_ONES = count_state(PATTERN_ONES - 1);

    logic [6:0] compared;
    logic [6:0] ones;
    logic       counting;
    logic       count_one;
    logic       compared_last;
    logic       window_full;
    logic       ones_right;

    assign count_one = counting && expected;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            compared      <= COUNT_START;
            ones          <= COUNT_START;
            counting      <= 1'b0;
            compared_last <= 1'b0;
            window_full   <= 1'b0;
            ones_right    <= 1'b0;
        end else begin
            counting    <= locked && !window_full && !(counting && compared_last);
            window_full <= window_full || counting && compared_last;
            if (counting) begin
                compared      <= count_step(compared);
                compared_last <= compared == BEFORE_LAST;
            end
            if (count_one) begin
                ones       <= count_step(ones);
                ones_right <= ones == BEFORE_ONES;
            end
        end

    // --------------------------------------------------------------------------
    // Error count
    // --------------------------------------------------------------------------
    // error_step is the registered enable of the count and equals error_bit
    // while the count has room. The count steps in three parts, bits 2:0,
    // 5:3 and 7:6, each on the registered all-ones flags of the parts below,
    // so no carry runs from one part into the next in a cycle. low_full,
    // middle_full, error_last and error_full equal the compares in their
    // comments until no_lock, which holds the count at 255 and stops
    // error_step for good.

    logic [7:0] error_count;
    logic       error_step;
    logic       low_full;       // error_count[2:0] == 7
    logic       middle_full;    // error_count[5:3] == 7
    logic       error_last;     // error_count == 254
    logic       error_full;     // error_count == 255

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            error_count <= '0;
            error_step  <= 1'b0;
            low_full    <= 1'b0;
            middle_full <= 1'b0;
            error_last  <= 1'b0;
            error_full  <= 1'b0;
            test_pass   <= 1'b0;
        end else begin
            error_step <= checking && received !== expected && !no_lock && !error_full
                          && !(error_step && error_last);

            if (no_lock) begin
                error_count <= 8'hFF;
            end else if (error_step) begin
                error_count[2:0] <= error_count[2:0] + 3'd1;
                if (low_full)
                    error_count[5:3] <= error_count[5:3] + 3'd1;
                if (low_full && middle_full)
                    error_count[7:6] <= error_count[7:6] + 2'd1;
            end

            if (error_step) begin
                low_full <= error_count[2:0] == 3'd6;
                if (low_full)
                    middle_full <= error_count[5:3] == 3'd6;
                // error_count == 253
                error_last <= middle_full && error_count[7:6] == 2'b11 && error_count[2:0] == 3'b101;
                error_full <= error_last;
            end

            test_pass <= checking && window_full && ones_right && error_count == '0 && !error_bit;
        end

    assign test_errors = error_count;

endmodule
