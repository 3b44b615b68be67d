// ==============================================================================
// model_tt_parameters.svh             block figures of the model tests, tt
// ==============================================================================

        .FEEDBACK_RESISTANCE_P   (3949.5),
        .FEEDBACK_RESISTANCE_N   (3949.5),
        .TRANSCONDUCTANCE_P      (6.742e-3),
        .TRANSCONDUCTANCE_N      (6.742e-3),
        .OUTPUT_CONDUCTANCE_P    (423.9e-6),
        .OUTPUT_CONDUCTANCE_N    (423.9e-6),
        .INPUT_CAPACITANCE_P     (169.8e-15),
        .INPUT_CAPACITANCE_N     (169.2e-15),
        .FEEDBACK_CAPACITANCE_P  (19.23e-15),
        .FEEDBACK_CAPACITANCE_N  (19.31e-15),
        .OUTPUT_CAPACITANCE_P    (227.6e-15),
        .OUTPUT_CAPACITANCE_N    (227.2e-15),
        .LA_GAIN                 (11.81),
        .LA_BANDWIDTH            (965.3e6),
        .LA_LIMIT                (0.7776),
        .NOISE_CURRENT           (0.1737e-6),
        .INJECTOR_CURRENT        (16.27e-6),
