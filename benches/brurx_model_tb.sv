// ==============================================================================
// brurx_model_tb.sv                  sine and PRBS7 runs of the channel model
// ==============================================================================

`timescale 1ns/1ps

module brurx_model_tb;

    localparam int SINE = 0;
    localparam int PRBS = 1;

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

    // PRBS7
    parameter real BIT_RATE       = 800e6;
    parameter int  BITS           = 1016;
    parameter real PHASE          = 0.0;

    // Photodiode carrier response, as the bench model of the diode
    localparam real CARRIER_POLE  = 2.21e9;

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
    // dark rail carries IBG alone. b is the bit in PRBS mode and swings from
    // 0 to 1 in sine mode.

    function automatic real rail(input real level);
        return IBG + IPP / 2.0 * level;
    endfunction

    logic [6:0] prbs      = 7'b1111111;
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

    // Bits change half a step off the step grid, so that no step races an
    // edge of the light, and the light is set once a bit to keep long runs
    // fast. The light record of a bit is taken just ahead of the next bit's
    // edge, where the diode has settled.
    initial
        if (MODE == PRBS) begin
            set_light(bit_now);
            if (LIGHT_RECORDS > 0)
                light_file = $fopen("model_light.txt", "w");
            #(STEP / 2.0 * NANOSECOND);
            forever begin
                #(UNIT_INTERVAL * NANOSECOND);
                if (bit_count < LIGHT_RECORDS) begin
                    $fdisplay(light_file, "%.6e %.6f %.9e %.9e", $realtime / NANOSECOND, level, inp, inn);
                    if (bit_count == LIGHT_RECORDS - 1)
                        $fclose(light_file);
                end
                bit_count = bit_count + 1;
                prbs      = {prbs[5:0], prbs[6] ^ prbs[5]};
                bit_now   = prbs[6];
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
    // The sampling instant of bit k lies half a unit interval after its start
    // plus the delay of the diode and the model, moved by PHASE unit intervals.

    real clock_offset;

    initial begin
        clock_offset = 1.0 / (2.0 * PI * CARRIER_POLE) + model.GROUP_DELAY + UNIT_INTERVAL / 2.0
                       - model.CLOCK_TO_SAMPLE + PHASE * UNIT_INTERVAL;
        clock_offset = clock_offset - UNIT_INTERVAL * $floor(clock_offset / UNIT_INTERVAL);
        if (MODE == PRBS) begin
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
    // dout just ahead of the edge, which the error count aligns. The light
    // record holds time, b, inp and inn for the first LIGHT_RECORDS points of
    // the sine or bits of the PRBS.

    integer file;

    initial begin
        if (MODE == SINE) begin
            $display("pole_p = %.6e", model.POLE_P);
            $display("pole_n = %.6e", model.POLE_N);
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
        end else begin
            file = $fopen("model_prbs.txt", "w");
            for (int k = 0; k < BITS; k++) begin
                @(posedge clk);
                $fdisplay(file, "%0d %b %b", k, bit_now, dout);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
