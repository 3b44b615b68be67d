// ==============================================================================
// brurx_model.sv                     real-number model of the receiver channel
// ==============================================================================

`timescale 1ns/1ps

// The defaults are the figures of the model bench at tt on the extracted core,
// and the output and test delays of the selftest bench at tt. A chip
// simulation at another corner sets the figures of that corner.

module brurx_model #(
    // TIA of each rail
    parameter real FEEDBACK_RESISTANCE_P  = 3666.9,
    parameter real FEEDBACK_RESISTANCE_N  = 3666.9,
    parameter real TRANSCONDUCTANCE_P     = 6.714e-3,
    parameter real TRANSCONDUCTANCE_N     = 6.714e-3,
    parameter real OUTPUT_CONDUCTANCE_P   = 433.5e-6,
    parameter real OUTPUT_CONDUCTANCE_N   = 433.5e-6,
    parameter real TIA_FREQUENCY          = 1.008e9,
    parameter real TIA_QUALITY            = 0.7262,

    // Limiting amplifier
    parameter real LA_GAIN                = 11.83,
    parameter real LA_BANDWIDTH           = 870.2e6,
    parameter real LA_LIMIT               = 0.7775,

    // Decision and test current
    parameter real OFFSET_CURRENT         = 0.0,
    parameter real NOISE_CURRENT          = 0.1883e-6,
    parameter int  NOISE_SEED             = 1,
    parameter real INJECTOR_CURRENT       = 16.23e-6,

    // Timing from the clock input
    parameter real CLOCK_TO_SAMPLE        = 354e-12,
    parameter real CLOCK_TO_OUTPUT        = 249e-12,
    parameter real CLOCK_TO_TEST          = 229e-12,

    // Operating range
    parameter real REFERENCE_CURRENT      = 20e-6,
    parameter real SUPPLY_LOW             = 1.08,
    parameter real SUPPLY_HIGH            = 1.32,

    parameter real STEP                   = 5e-12
) (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  real  iref,
    input  logic test_en,
    input  logic tx_bit,
    output logic dout,
    input  real  vdd,
    input  real  vss
);

    localparam real PI         = 3.14159265358979;
    localparam real NANOSECOND = 1e9;

    // --------------------------------------------------------------------------
    // Transimpedance and section of one rail
    // --------------------------------------------------------------------------
    // Zt = Rf (1 - 1/(gm Rf)) a/(1+a) with a = gm/go, the low-frequency
    // transimpedance of a shunt-feedback inverter of its own gain a. Its
    // response in time is a second-order section of unit gain,
    // 1 / (1 + s/(w0 Q) + s^2/w0^2), fitted to the transistors' response on
    // the full-overlap bound. The section steps exactly for an input u held
    // over one step. With the output y and its slope v as the state,
    //   y[k+1] = y11 y[k] + y12 v[k] + (1 - y11) u[k]
    //   v[k+1] = v21 y[k] + v22 v[k] - v21 u[k]
    // from the matrix exponential of the section over STEP.

    function automatic real transimpedance(input real rf, input real gm, input real go);
        real a;
        a = gm / go;
        return rf * (1.0 - 1.0 / (gm * rf)) * a / (1.0 + a);
    endfunction

    // entry 0 to 3 gives y11, y12, v21 and v22
    function automatic real section(input int entry, input real frequency, input real quality, input real step);
        real omega, damping, detuning, root, cosine, sine, decay;
        omega    = 2.0 * PI * frequency;
        damping  = omega / (2.0 * quality);
        detuning = omega * omega - damping * damping;
        if (detuning > 0.0) begin
            root   = $sqrt(detuning);
            cosine = $cos(root * step);
            sine   = $sin(root * step) / root;
        end else if (detuning < 0.0) begin
            root   = $sqrt(-detuning);
            cosine = $cosh(root * step);
            sine   = $sinh(root * step) / root;
        end else begin
            cosine = 1.0;
            sine   = step;
        end
        decay = $exp(-damping * step);
        case (entry)
            0:       return decay * (cosine + damping * sine);
            1:       return decay * sine;
            2:       return -decay * omega * omega * sine;
            default: return decay * (cosine - damping * sine);
        endcase
    endfunction

    localparam real ZT_P     = transimpedance(FEEDBACK_RESISTANCE_P, TRANSCONDUCTANCE_P, OUTPUT_CONDUCTANCE_P);
    localparam real ZT_N     = transimpedance(FEEDBACK_RESISTANCE_N, TRANSCONDUCTANCE_N, OUTPUT_CONDUCTANCE_N);
    localparam real ZT       = (ZT_P + ZT_N) / 2.0;
    localparam real Y11      = section(0, TIA_FREQUENCY, TIA_QUALITY, STEP);
    localparam real Y12      = section(1, TIA_FREQUENCY, TIA_QUALITY, STEP);
    localparam real V21      = section(2, TIA_FREQUENCY, TIA_QUALITY, STEP);
    localparam real V22      = section(3, TIA_FREQUENCY, TIA_QUALITY, STEP);
    localparam real DECAY_LA = $exp(-2.0 * PI * LA_BANDWIDTH * STEP);

    // Low-frequency delay of the section and the LA pole, for benches that
    // centre the clock on the model
    localparam real GROUP_DELAY = 1.0 / (2.0 * PI * TIA_FREQUENCY * TIA_QUALITY)
                                  + 1.0 / (2.0 * PI * LA_BANDWIDTH);

    // --------------------------------------------------------------------------
    // Test current
    // --------------------------------------------------------------------------
    // tx_bit is retimed by a flop on the rising edge, as in the channel. In
    // test mode the injector steers half of INJECTOR_CURRENT to the rail of
    // the bit, so the differential current swings by INJECTOR_CURRENT.

    logic tx_data = 1'bx;

    always @(posedge clk)
        tx_data <= #(CLOCK_TO_TEST * NANOSECOND) tx_bit;

    real injected_p;
    real injected_n;
    bit  injected_known;

    always @* begin
        injected_known = test_en === 1'b0 || (test_en === 1'b1 && (tx_data === 1'b0 || tx_data === 1'b1));
        injected_p     = test_en === 1'b1 && tx_data === 1'b1 ? INJECTOR_CURRENT / 2.0 : 0.0;
        injected_n     = test_en === 1'b1 && tx_data === 1'b0 ? INJECTOR_CURRENT / 2.0 : 0.0;
    end

    // --------------------------------------------------------------------------
    // TIA and LA
    // --------------------------------------------------------------------------
    // Currents are photocurrents, drawn out of the TIA inputs, so each TIA
    // output rises with its current. The outputs are changes from the dark
    // operating point. The LA limits with tanh ahead of its pole, as a pair
    // whose current saturates drives a loaded output node.

    real current_p = 0.0;
    real current_n = 0.0;
    real target_p  = 0.0;
    real target_n  = 0.0;
    real tia_p     = 0.0;
    real tia_n     = 0.0;
    real slope_p   = 0.0;
    real slope_n   = 0.0;
    real last_p    = 0.0;
    real last_n    = 0.0;
    real tia       = 0.0;
    real limited   = 0.0;
    real la        = 0.0;

    always #(STEP * NANOSECOND) begin
        current_p = inp + injected_p + OFFSET_CURRENT / 2.0;
        current_n = inn + injected_n - OFFSET_CURRENT / 2.0;
        target_p  = ZT_P * current_p;
        target_n  = ZT_N * current_n;
        last_p    = tia_p;
        last_n    = tia_n;
        tia_p     = Y11 * last_p + Y12 * slope_p + (1.0 - Y11) * target_p;
        tia_n     = Y11 * last_n + Y12 * slope_n + (1.0 - Y11) * target_n;
        slope_p   = V21 * last_p + V22 * slope_p - V21 * target_p;
        slope_n   = V21 * last_n + V22 * slope_n - V21 * target_n;
        tia       = tia_p - tia_n;
        limited   = LA_LIMIT * $tanh(LA_GAIN * tia / LA_LIMIT);
        la        = limited + (la - limited) * DECAY_LA;
    end

    // --------------------------------------------------------------------------
    // Decision and retiming
    // --------------------------------------------------------------------------
    // The slicer decides CLOCK_TO_SAMPLE after the rising edge and its SR
    // latch holds the bit, which the dout flop takes on the next rising edge.
    // The input noise is drawn once a decision and referred to the LA output
    // by the small-signal gain. Where the LA limits this overstates the
    // noise, so error counts near the limit are pessimistic. Without bias,
    // supply or a known test current the decision is unknown.

    integer seed    = NOISE_SEED;
    real    noise   = 0.0;
    logic   decided = 1'bx;
    bit     powered;

    assign powered = iref > REFERENCE_CURRENT / 2.0 && vdd - vss >= SUPPLY_LOW && vdd - vss <= SUPPLY_HIGH;

    always @(posedge clk)
        fork
            begin
                #(CLOCK_TO_SAMPLE * NANOSECOND);
                noise = NOISE_CURRENT * $dist_normal(seed, 0, 1000000) / 1.0e6;
                if (powered && injected_known)
                    decided = la + LA_GAIN * ZT * noise > 0.0;
                else
                    decided = 1'bx;
            end
        join_none

    initial dout = 1'bx;

    always @(posedge clk)
        dout <= #(CLOCK_TO_OUTPUT * NANOSECOND) decided;

endmodule
