// ==============================================================================
// brurx_model_tb.sv         sine, PRBS7 and pattern runs of the channel model
// ==============================================================================

`timescale 1ns/1ps

module brurx_model_tb;

    localparam int SINE    = 0;
    localparam int PRBS    = 1;
    localparam int PATTERN = 2;

    parameter int  MODE           = SINE;
    parameter real STEP           = 5e-12;
    parameter real OFFSET         = 0.0;
    parameter int  SEED           = 1;

    // Light of both modes
    parameter real IPP            = 20e-6;
    parameter real IBG            = 10e-6;
    parameter int  LIGHT_RECORDS  = 0;

    // Sine
    parameter real FREQUENCY      = 10e6;
    parameter int  PERIODS        = 4;
    parameter int  POINTS         = 1000;

    // PRBS7 and pattern
    parameter real BIT_RATE       = 800e6;
    parameter int  BITS           = 1016;
    parameter real PHASE          = 0.0;
    parameter real CLOCK_PHASE    = 0.875e-9;
    parameter bit  CENTRED        = 1'b0;

    // Photodiode carrier response, as the bench model of the diode
    localparam real CARRIER_POLE  = 2.21e9;

    // Light ramp of the channel bench, whose middle the model's step stands for
    localparam real LIGHT_EDGE    = 50e-12;

    // Bits of pattern[0] held ahead of a pattern, so that the model settles
    localparam int  LEAD          = 16;
    localparam int  PATTERN_SIZE  = 256;

    localparam real PI            = 3.14159265358979;
    localparam real NANOSECOND    = 1e9;
    localparam real UNIT_INTERVAL = 1.0 / BIT_RATE;
    localparam real SETTLE        = 20e-9;

    real  inp     = 0.0;
    real  inn     = 0.0;
    real  iref    = 20e-6;
    real  vdd     = 1.2;
    real  vss     = 0.0;
    logic clk     = 1'b0;
    logic test_en = 1'b0;
    logic tx_bit  = 1'b0;
    logic dout;

    brurx_model #(
`include "brurx_model_parameters.svh"
        .OFFSET_CURRENT (OFFSET),
        .NOISE_SEED     (SEED),
        .STEP           (STEP)
    ) model (.*);

    // --------------------------------------------------------------------------
    // Light
    // --------------------------------------------------------------------------

    // Each rail carries IBG + IPP/2 b, with b the level of rail p and 1 - b
    // that of rail n, so IPP is the differential peak-to-peak current and a
    // dark rail carries IBG alone. b is the bit in PRBS and pattern mode and
    // swings from 0 to 1 in sine mode. A pattern comes from model_pattern.txt,
    // one bit a line, and bit k is the light while bit_count is k.

    function automatic real rail(input real level);
        return IBG + IPP / 2.0 * level;
    endfunction

    logic [6:0] prbs      = 7'b1111111;
    logic       pattern [PATTERN_SIZE];
    logic       bit_now   = 1'b1;
    integer     bit_count = 0;
    real        level     = 0.0;
    real        light_p   = 0.0;
    real        light_n   = 0.0;
    real        decay     = $exp(-2.0 * PI * CARRIER_POLE * STEP);
    integer     light_file;

    task automatic set_light(input real new_level);
        level   = new_level;
        light_p = rail(level);
        light_n = rail(1.0 - level);
    endtask

    function automatic logic pattern_bit(input integer index);
        return pattern[index < 0 ? 0 : index >= BITS ? BITS - 1 : index];
    endfunction

    initial
        if (MODE == PATTERN) begin
            if (BITS < 1 || BITS > PATTERN_SIZE)
                $fatal(1, "error: BITS of %0d outside 1 to %0d", BITS, PATTERN_SIZE);
            $readmemb("model_pattern.txt", pattern, 0, BITS - 1);
            for (int k = 0; k < BITS; k++)
                if (pattern[k] !== 1'b0 && pattern[k] !== 1'b1)
                    $fatal(1, "error: pattern bit %0d is %b", k, pattern[k]);
        end

    // Bits change half a step off the step grid, so that no step races an
    // edge of the light, and the light is set once a bit to keep long runs
    // fast. The light record of a bit is taken just ahead of the next bit's
    // edge, where the diode has settled.
    initial
        if (MODE != SINE) begin
            if (MODE == PATTERN) begin
                bit_count = -LEAD;
                bit_now   = pattern_bit(0);
            end
            set_light(bit_now);
            if (LIGHT_RECORDS > 0)
                light_file = $fopen("model_light.txt", "w");
            #(STEP / 2.0 * NANOSECOND);
            forever begin
                #(UNIT_INTERVAL * NANOSECOND);
                if (bit_count >= 0 && bit_count < LIGHT_RECORDS) begin
                    $fdisplay(light_file, "%.6e %.6f %.9e %.9e", $realtime / NANOSECOND, level, inp, inn);
                    if (bit_count == LIGHT_RECORDS - 1)
                        $fclose(light_file);
                end
                bit_count = bit_count + 1;
                if (MODE == PATTERN) begin
                    bit_now = pattern_bit(bit_count);
                end else begin
                    prbs    = {prbs[5:0], prbs[6] ^ prbs[5]};
                    bit_now = prbs[6];
                end
                set_light(bit_now);
            end
        end

    always #(STEP * NANOSECOND) begin
        if (MODE == SINE)
            set_light((1.0 + $sin(2.0 * PI * FREQUENCY * $realtime / NANOSECOND)) / 2.0);
        inp = light_p + (inp - light_p) * decay;
        inn = light_n + (inn - light_n) * decay;
    end

    // --------------------------------------------------------------------------
    // Clock
    // --------------------------------------------------------------------------
    // The clock rises CLOCK_PHASE after each bit starts, as the channel bench's
    // clock does, moved by PHASE unit intervals. The channel's light ramps over
    // LIGHT_EDGE from the bit's start, so the model's step of light stands
    // for the middle of the ramp. Where the channel has no sampling phase of
    // its own, CENTRED places the decision half a unit interval after the
    // diode's and the model's own delay.

    real clock_offset;

    initial begin
        if (CENTRED)
            clock_offset = 1.0 / (2.0 * PI * CARRIER_POLE) + model.GROUP_DELAY + UNIT_INTERVAL / 2.0
                           - model.CLOCK_TO_SAMPLE;
        else
            clock_offset = CLOCK_PHASE - LIGHT_EDGE / 2.0;
        clock_offset = clock_offset + STEP / 2.0 + PHASE * UNIT_INTERVAL;
        clock_offset = clock_offset - UNIT_INTERVAL * $floor(clock_offset / UNIT_INTERVAL);
        if (MODE != SINE) begin
            #(clock_offset * NANOSECOND);
            forever begin
                clk = 1'b1;
                #(UNIT_INTERVAL / 2.0 * NANOSECOND);
                clk = 1'b0;
                #(UNIT_INTERVAL / 2.0 * NANOSECOND);
            end
        end
    end

    // --------------------------------------------------------------------------
    // Records
    // --------------------------------------------------------------------------
    // sine: time and differential TIA output over PERIODS whole periods after
    // the settling time. prbs: for each clock edge, the bit on the light and
    // dout just ahead of the edge, which the error count aligns. pattern: for
    // each clock edge of bits 0 to BITS - 1, the bit count, the decision
    // instant CLOCK_TO_SAMPLE after the edge and the differential TIA output
    // there. The light record holds time, b, inp and inn for the first
    // LIGHT_RECORDS points of the sine or bits of the PRBS or pattern.

    integer file;
    integer decided_bit;

    initial begin
        if (MODE == SINE) begin
            file = $fopen("model_sine.txt", "w");
            if (LIGHT_RECORDS > 0)
                light_file = $fopen("model_light.txt", "w");
            #(SETTLE * NANOSECOND);
            for (int n = 0; n < PERIODS * POINTS; n++) begin
                $fdisplay(file, "%.6e %.9e", $realtime / NANOSECOND, model.tia);
                if (n < LIGHT_RECORDS)
                    $fdisplay(light_file, "%.6e %.6f %.9e %.9e", $realtime / NANOSECOND, level, inp, inn);
                #(1.0 / (FREQUENCY * POINTS) * NANOSECOND);
            end
            if (LIGHT_RECORDS > 0)
                $fclose(light_file);
        end else if (MODE == PRBS) begin
            file = $fopen("model_prbs.txt", "w");
            for (int k = 0; k < BITS; k++) begin
                @(posedge clk);
                $fdisplay(file, "%0d %b %b", k, bit_now, dout);
            end
        end else begin
            file = $fopen("model_eye.txt", "w");
            while (bit_count < BITS) begin
                @(posedge clk);
                decided_bit = bit_count;
                #(model.CLOCK_TO_SAMPLE * NANOSECOND);
                if (decided_bit >= 0 && decided_bit < BITS)
                    $fdisplay(file, "%0d %.6e %.9e", decided_bit, $realtime / NANOSECOND, model.tia);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
