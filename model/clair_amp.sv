// CLAIR real-number model
//
// The differential input, with the input-referred noise added, passes a one-pole high-pass
// at F_HP and a one-pole low-pass at F_LP with midband gain GAIN. The common mode adds an
// in-phase gain that is linear in the trim code and a quadrature gain that falls as 1/f, and
// the output compresses as a tanh about a fitted centre above rest. Settle high loads the
// high-pass states with the present input, so the output returns to rest.

`timescale 1us / 1ns

module clair_amp #(
    parameter real    GAIN          = 98.7,     // midband, V/V
    parameter real    F_HP          = 2.2e-4,   // Hz
    parameter real    F_LP          = 5.3e3,    // Hz, driving 5 pF
    parameter real    CM_MID        = 0.0,      // in-phase common-mode gain at code 128
    parameter real    CM_STEP       = 0.0104,   // in-phase common-mode gain per code step
    parameter real    CM_QUADRATURE = 0.0,      // quadrature common-mode gain at F_CM
    parameter real    F_CM          = 50.0,     // Hz
    parameter real    NOISE_WHITE   = 40e-9,    // V/rtHz, input-referred
    parameter real    NOISE_FLICKER = 2.7e-12,  // V^2, density^2 = NOISE_FLICKER / f
    parameter real    OUT_REST      = 0.5,      // V
    parameter real    SWING         = 1.9,      // V, half-width of the tanh
    parameter real    SWING_CENTRE  = 0.075,    // V, the tanh's centre above rest
    parameter real    AP_COUPLING   = 0.97,     // C1p over the total capacitance on ap
    parameter real    AP_CAPACITANCE = 21e-12,  // F, total on ap
    parameter real    PSEUDO_LEAK   = 1e-16,    // A, element current at zero bias
    parameter real    PSEUDO_SLOPE  = 2.5e-15,  // S, element conductance about zero
    parameter real    PSEUDO_SCALE  = 1e-18,    // A, forward exponential's scale
    parameter real    PSEUDO_VOLTAGE = 0.025,   // V, forward exponential's slope voltage
    parameter integer NOISE_ON      = 1,
    parameter integer SEED          = 1,
    parameter real    STEP_US       = 20.0
) (
    input  real        inp,
    input  real        inn,
    input  real        vcm,
    input  logic [7:0] code,
    input  logic       settle,
    output real        out
);

    localparam real PI = 3.14159265358979;
    localparam real STEP = STEP_US * 1e-6;

    // Flicker shaping
    // One white source through a cascade of pole-zero sections, a pole every half decade
    // from 10 mHz and a zero a quarter decade above each, so that the slope alternates
    // between -20 and 0 dB a decade and averages the -10 dB of a 1/f density. The drive
    // is scaled so that the density at F_REFERENCE equals NOISE_FLICKER / F_REFERENCE.
    localparam integer SECTIONS = 13;
    localparam real FLICKER_LOWEST = 0.01;
    localparam real F_REFERENCE = 10.0;

    real hp_alpha, lp_alpha;
    real pole_factor [SECTIONS];
    real zero_factor [SECTIONS];
    real section_gain [SECTIONS];
    real section_input [SECTIONS];
    real section_output [SECTIONS];
    real white_sigma, flicker_sigma;

    real shaping_power, white, flicker;
    real differential, common, noise;
    real differential_dc, common_dc;     // high-pass states, the DC that the pseudo-resistors hold
    real common_last;
    real ap_offset;                      // ap - vx
    real linear, filtered;
    real compress_gain, compress_offset;
    integer seed_state;

    // Box-Muller Gaussian pairs
    function automatic real uniform();
        uniform = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
    endfunction

    task automatic gaussian_pair(output real first, output real second);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        first = radius * $cos(angle);
        second = radius * $sin(angle);
    endtask

    // Element current from ap to vx
    function automatic real pseudo_current(input real voltage);
        pseudo_current = PSEUDO_LEAK + PSEUDO_SLOPE * voltage
                         + PSEUDO_SCALE * ($exp(voltage / PSEUDO_VOLTAGE) - 1.0);
    endfunction

    function automatic real pseudo_conductance(input real voltage);
        pseudo_conductance = PSEUDO_SLOPE
                             + PSEUDO_SCALE / PSEUDO_VOLTAGE * $exp(voltage / PSEUDO_VOLTAGE);
    endfunction

    // Low-pass pole at 3 dB
    function automatic real lp_pole(input real theta);
        real b;
        b = 2.0 - $cos(theta);
        lp_pole = b - $sqrt(b * b - 1.0);
    endfunction

    // Unity-slope compression
    function automatic real compress(input real ideal);
        compress = compress_gain * ($tanh((ideal - SWING_CENTRE) / SWING) + compress_offset);
    endfunction

    initial begin
        seed_state = SEED;
        hp_alpha = 1.0 - $exp(-2.0 * PI * F_HP * STEP);
        // The low-pass pole is placed so that the discrete filter is 3 dB down at F_LP. A step
        // too long to resolve F_LP, as in a day-long record, passes the signal straight on.
        if (F_LP * STEP < 0.25)
            lp_alpha = 1.0 - lp_pole(2.0 * PI * F_LP * STEP);
        else
            lp_alpha = 1.0;
        compress_gain = SWING * $cosh(SWING_CENTRE / SWING) * $cosh(SWING_CENTRE / SWING);
        compress_offset = $tanh(SWING_CENTRE / SWING);

        // White drive sigma
        white_sigma = NOISE_WHITE / $sqrt(2.0 * STEP);

        // Flicker sections
        shaping_power = 1.0;
        for (int k = 0; k < SECTIONS; k++) begin
            real pole, zero;
            pole = FLICKER_LOWEST * (10.0 ** (k / 2.0));
            zero = pole * (10.0 ** 0.25);
            pole_factor[k] = $exp(-2.0 * PI * pole * STEP);
            zero_factor[k] = $exp(-2.0 * PI * zero * STEP);
            section_gain[k] = (1.0 - pole_factor[k]) / (1.0 - zero_factor[k]);
            section_input[k] = 0.0;
            section_output[k] = 0.0;
            shaping_power *= (1.0 + (F_REFERENCE / zero) ** 2) / (1.0 + (F_REFERENCE / pole) ** 2);
        end
        flicker_sigma = $sqrt(NOISE_FLICKER / F_REFERENCE / shaping_power / (2.0 * STEP));

        differential_dc = 0.0;
        common_dc = 0.0;
        common_last = 0.0;
        ap_offset = 0.0;
        filtered = 0.0;
        out = OUT_REST;
    end

    always #(STEP_US) begin
        // Input-referred noise
        noise = 0.0;
        if (NOISE_ON != 0) begin
            gaussian_pair(white, flicker);
            flicker *= flicker_sigma;
            for (int k = 0; k < SECTIONS; k++) begin
                section_output[k] = pole_factor[k] * section_output[k]
                                    + section_gain[k] * (flicker - zero_factor[k] * section_input[k]);
                section_input[k] = flicker;
                flicker = section_output[k];
            end
            noise = white_sigma * white + flicker;
        end

        differential = inp - inn + noise;
        common = 0.5 * (inp + inn) - vcm;

        // High-pass states
        if (settle) begin
            differential_dc = differential;
            common_dc = common;
        end else begin
            differential_dc += hp_alpha * (differential - differential_dc);
            common_dc += hp_alpha * (common - common_dc);
        end

        // Input node ap
        // ap is kept as its own state, offset from vx, for its slow return after a
        // common-mode step through the pseudo-resistor's measured current law.
        // C AP dV = C1p d(common) - I(V) dt, by backward Euler with Newton steps, because at
        // a long step the element's forward conduction is far faster than the step.
        if (settle)
            ap_offset = 0.0;
        else begin
            real start, residual;
            start = ap_offset + AP_COUPLING * (common - common_last);
            for (int iteration = 0; iteration < 30; iteration++) begin
                residual = ap_offset - start + STEP / AP_CAPACITANCE * pseudo_current(ap_offset);
                if (residual < 1e-12 && residual > -1e-12)
                    break;
                ap_offset -= residual / (1.0 + STEP / AP_CAPACITANCE * pseudo_conductance(ap_offset));
            end
        end
        common_last = common;

        // Gain paths
        // common_dc is common at F_HP / (j f) above the corner, so scaling it by
        // -F_CM / F_HP gives CM_QUADRATURE in quadrature at F_CM, falling as 1/f.
        linear = GAIN * (differential - differential_dc)
                 + (CM_MID + CM_STEP * (real'(code) - 128.0)) * (common - common_dc)
                 - CM_QUADRATURE * (F_CM / F_HP) * common_dc;

        // Closed-loop bandwidth, then the output's compression
        filtered += lp_alpha * (linear - filtered);
        out = OUT_REST + compress(filtered);
    end

endmodule
