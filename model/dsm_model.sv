// Real-number model of the second-order one-bit modulator, one clock cycle of each integrator as a
// difference equation. The comparator decides at the rising clk edge (start of phase 1) and both
// integrators take their charge at the falling edge (phase 2). Each step carries the finite and
// level-dependent OTA gain, the integrator offset, slewing and linear settling for the reference
// path in use, a fixed charge for that path, and clipping at the OTA swing. Voltages are measured
// from vagnd.
//
// The first integrator's input carries two kinds of noise: a white sample a cycle for the sampled
// noise, and the first OTA's flicker as a correlated 1/f sequence (dsm_flicker, below) that the
// integrator takes like an input offset. The defaults are the block decks' readings at tt.
// +params=FILE replaces them all from `name value` lines (every name below, no others), +noiseless
// turns all noise off and +seed=N picks its draw.

`timescale 1ns / 1ps

module dsm_model (
    input  logic clk,
    input  logic rst,
    input  real  vin,
    output logic v,
    output real  y1,
    output real  y2
);

    // loop coefficients
    localparam real A1 = 0.25;
    localparam real A2 = 0.5;
    localparam real B2 = 0.5;

    // OTA-side charge over the integrating capacitor: C1/C2 and (C3 + C3d)/C4
    localparam real SHARE1 = A1;
    localparam real SHARE2 = A2 * (1.0 + B2);

    // the ends of the OTA gain fit
    localparam real GAIN_SPAN = 0.3;

    // feedback levels
    real reference_high_v = 0.4;
    real reference_low_v = -0.4;

    // OTA gain at rest and at +-0.3 V, output swing
    real ota1_gain_db = 69.8;
    real ota1_gain_high_db = 69.9;
    real ota1_gain_low_db = 66.4;
    real ota1_swing_high_v = 0.685;
    real ota1_swing_low_v = -0.52;
    real ota2_gain_db = 69.8;
    real ota2_gain_high_db = 69.9;
    real ota2_gain_low_db = 66.4;
    real ota2_swing_high_v = 0.685;
    real ota2_swing_low_v = -0.52;

    // integrator offsets, referred to each integrator's input
    real int1_offset_mv = -3.1299;
    real int2_offset_mv = 1.4707;

    // phase-2 settling, vrefp path (plus) and vrefn path (minus)
    real int1_slew_plus_v_us = 26.1;
    real int1_tau_plus_ns = 94.8;
    real int1_residual_plus_pct = 0.019;
    real int1_slew_minus_v_us = 32.5;
    real int1_tau_minus_ns = 1000.0;
    real int1_residual_minus_pct = 0.00075;
    real int2_slew_plus_v_us = 24.4;
    real int2_tau_plus_ns = 67.0;
    real int2_residual_plus_pct = 0.00103;
    real int2_slew_minus_v_us = 27.2;
    real int2_tau_minus_ns = 27.5;
    real int2_residual_minus_pct = 0.000467;

    // fixed charge of each path, as the output shift that it leaves
    real int1_charge_plus_uv = -28.4;
    real int1_charge_minus_uv = -13.4;
    real int2_charge_plus_uv = -10.7;
    real int2_charge_minus_uv = -8.53;

    real comparator_offset_mv = 0.005;

    // sampled noise, rms a cycle at each integrator's input
    real noise1_uv_rms = 150.0;
    real noise2_uv_rms = 308.0;

    // first OTA's flicker, rms over 20 Hz to 20 kHz at the first integrator's input
    real flicker1_uv_rms = 12.6;

    // inverse gain 1/A(y) = g0 + g1 y + g2 y^2 of each OTA
    real g1_0, g1_1, g1_2;
    real g2_0, g2_1, g2_2;

    bit noise_on = 1'b1;
    integer seed = 1;
    logic reset_active;

    dsm_flicker flicker ();

    function automatic real inverse_gain(input real gain_db);
        return 10.0 ** (-gain_db / 20.0);
    endfunction

    task automatic fit_gain(input real rest_db, input real high_db, input real low_db,
                            output real c0, output real c1, output real c2);
        real rest, high, low;
        rest = inverse_gain(rest_db);
        high = inverse_gain(high_db);
        low = inverse_gain(low_db);
        c0 = rest;
        c1 = (high - low) / (2.0 * GAIN_SPAN);
        c2 = (high + low - 2.0 * rest) / (2.0 * GAIN_SPAN * GAIN_SPAN);
    endtask

    // virtual-ground error for an output y, the integral of 1/A
    function automatic real ground_error(input real y, input real c0, input real c1, input real c2);
        return c0 * y + c1 * y * y / 2.0 + c2 * y * y * y / 3.0;
    endfunction

    // Output that the charge step leaves once settled: y' + (1 + share) f(y') = y + f(y) + step.
    // With linear f this is the usual leak and gain error of a finite-gain integrator.
    function automatic real settled_output(input real y, input real step, input real share,
                                           input real c0, input real c1, input real c2);
        real target;
        target = y + step;
        repeat (4)
            target = y + step + ground_error(y, c0, c1, c2) - (1.0 + share) * ground_error(target, c0, c1, c2);
        return target;
    endfunction

    // Distance still to go at the end of phase 2. The output slews until the error is slew * tau and
    // settles exponentially after that, so a step small enough to settle linearly all the way keeps
    // the fraction residual_pct of itself, and every nanosecond of slewing costs exp(1 / tau) more.
    // A negative fraction is an overshoot.
    function automatic real residual(input real distance, input real slew_v_us, input real tau_ns,
                                     input real residual_pct);
        real knee, left;
        knee = slew_v_us * 1e-3 * tau_ns;
        if (distance <= knee)
            return distance * residual_pct / 100.0;
        left = knee * residual_pct / 100.0 * $exp((distance - knee) / knee);
        return left < distance ? left : distance;
    endfunction

    function automatic real clip(input real y, input real low, input real high);
        if (y > high) return high;
        if (y < low) return low;
        return y;
    endfunction

    // parameter file
    localparam int PARAMETER_COUNT = 34;
    string parameter_names [PARAMETER_COUNT] = '{
        "reference_high_v",
        "reference_low_v",
        "ota1_gain_db",
        "ota1_gain_high_db",
        "ota1_gain_low_db",
        "ota1_swing_high_v",
        "ota1_swing_low_v",
        "ota2_gain_db",
        "ota2_gain_high_db",
        "ota2_gain_low_db",
        "ota2_swing_high_v",
        "ota2_swing_low_v",
        "int1_offset_mv",
        "int2_offset_mv",
        "int1_slew_plus_v_us",
        "int1_tau_plus_ns",
        "int1_residual_plus_pct",
        "int1_slew_minus_v_us",
        "int1_tau_minus_ns",
        "int1_residual_minus_pct",
        "int2_slew_plus_v_us",
        "int2_tau_plus_ns",
        "int2_residual_plus_pct",
        "int2_slew_minus_v_us",
        "int2_tau_minus_ns",
        "int2_residual_minus_pct",
        "comparator_offset_mv",
        "noise1_uv_rms",
        "noise2_uv_rms",
        "int1_charge_plus_uv",
        "int1_charge_minus_uv",
        "int2_charge_plus_uv",
        "int2_charge_minus_uv",
        "flicker1_uv_rms"
    };

    task automatic set_parameter(input int index, input real value);
        case (index)
            0: reference_high_v = value;
            1: reference_low_v = value;
            2: ota1_gain_db = value;
            3: ota1_gain_high_db = value;
            4: ota1_gain_low_db = value;
            5: ota1_swing_high_v = value;
            6: ota1_swing_low_v = value;
            7: ota2_gain_db = value;
            8: ota2_gain_high_db = value;
            9: ota2_gain_low_db = value;
            10: ota2_swing_high_v = value;
            11: ota2_swing_low_v = value;
            12: int1_offset_mv = value;
            13: int2_offset_mv = value;
            14: int1_slew_plus_v_us = value;
            15: int1_tau_plus_ns = value;
            16: int1_residual_plus_pct = value;
            17: int1_slew_minus_v_us = value;
            18: int1_tau_minus_ns = value;
            19: int1_residual_minus_pct = value;
            20: int2_slew_plus_v_us = value;
            21: int2_tau_plus_ns = value;
            22: int2_residual_plus_pct = value;
            23: int2_slew_minus_v_us = value;
            24: int2_tau_minus_ns = value;
            25: int2_residual_minus_pct = value;
            26: comparator_offset_mv = value;
            27: noise1_uv_rms = value;
            28: noise2_uv_rms = value;
            29: int1_charge_plus_uv = value;
            30: int1_charge_minus_uv = value;
            31: int2_charge_plus_uv = value;
            32: int2_charge_minus_uv = value;
            33: flicker1_uv_rms = value;
        endcase
    endtask

    task automatic read_parameters(input string path);
        integer file, count, line_number, index;
        string line, name;
        real value;
        bit seen [PARAMETER_COUNT];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dsm_model: can't open parameter file %s", path);
        foreach (seen[k]) seen[k] = 1'b0;
        line_number = 0;

        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            line_number++;
            if (count <= 0) continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "dsm_model: %s line %0d has no value: %s", path, line_number, line);
            index = -1;
            foreach (parameter_names[k])
                if (parameter_names[k] == name) index = k;
            if (index < 0) $fatal(1, "dsm_model: unknown parameter %s in %s", name, path);
            set_parameter(index, value);
            seen[index] = 1'b1;
        end
        $fclose(file);

        foreach (seen[k])
            if (!seen[k]) $fatal(1, "dsm_model: %s lacks %s", path, parameter_names[k]);
    endtask

    function automatic void check_parameters();
        if (int1_tau_plus_ns <= 0.0 || int1_tau_minus_ns <= 0.0 || int2_tau_plus_ns <= 0.0 || int2_tau_minus_ns <= 0.0)
            $fatal(1, "dsm_model: a settling time constant is not positive");
        if (int1_slew_plus_v_us <= 0.0 || int1_slew_minus_v_us <= 0.0 || int2_slew_plus_v_us <= 0.0 || int2_slew_minus_v_us <= 0.0)
            $fatal(1, "dsm_model: a slew rate is not positive");
        if (ota1_swing_high_v <= 0.0 || ota1_swing_low_v >= 0.0 || ota2_swing_high_v <= 0.0 || ota2_swing_low_v >= 0.0)
            $fatal(1, "dsm_model: an OTA swing does not enclose vagnd");
    endfunction

    initial begin
        string path;
        if ($value$plusargs("params=%s", path)) read_parameters(path);
        check_parameters();
        if ($test$plusargs("noiseless")) noise_on = 1'b0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (noise_on) flicker.start(flicker1_uv_rms, seed);
        fit_gain(ota1_gain_db, ota1_gain_high_db, ota1_gain_low_db, g1_0, g1_1, g1_2);
        fit_gain(ota2_gain_db, ota2_gain_high_db, ota2_gain_low_db, g2_0, g2_1, g2_2);

        v = 1'b0;
        y1 = 0.0;
        y2 = 0.0;
        reset_active = 1'b1;
    end

    // phase 1: decision
    always @(posedge clk) begin
        reset_active <= rst;
        v <= y2 >= comparator_offset_mv * 1e-3;
    end

    // phase 2: charge transfer
    always @(negedge clk) begin
        real d, u, x, target, distance, next1, next2, drift;

        if (reset_active) begin
            y1 <= 0.0;
            y2 <= 0.0;
        end else begin
            d = v ? reference_high_v : reference_low_v;
            u = vin + int1_offset_mv * 1e-3;
            x = y1 + int2_offset_mv * 1e-3;
            if (noise_on) begin
                flicker.step(seed, drift);
                u += drift + noise1_uv_rms * 1e-12 * $dist_normal(seed, 0, 1000000);
                x += noise2_uv_rms * 1e-12 * $dist_normal(seed, 0, 1000000);
            end

            // first integrator
            target = settled_output(y1, A1 * (u - d), SHARE1, g1_0, g1_1, g1_2);
            distance = v ? residual($abs(target - y1), int1_slew_plus_v_us, int1_tau_plus_ns, int1_residual_plus_pct)
                         : residual($abs(target - y1), int1_slew_minus_v_us, int1_tau_minus_ns, int1_residual_minus_pct);
            next1 = target > y1 ? target - distance : target + distance;
            next1 += 1e-6 * (v ? int1_charge_plus_uv : int1_charge_minus_uv);

            // second integrator
            target = settled_output(y2, A2 * (x - B2 * d), SHARE2, g2_0, g2_1, g2_2);
            distance = v ? residual($abs(target - y2), int2_slew_plus_v_us, int2_tau_plus_ns, int2_residual_plus_pct)
                         : residual($abs(target - y2), int2_slew_minus_v_us, int2_tau_minus_ns, int2_residual_minus_pct);
            next2 = target > y2 ? target - distance : target + distance;
            next2 += 1e-6 * (v ? int2_charge_plus_uv : int2_charge_minus_uv);

            y1 <= clip(next1, ota1_swing_low_v, ota1_swing_high_v);
            y2 <= clip(next2, ota2_swing_low_v, ota2_swing_high_v);
        end
    end

endmodule


// Flicker noise of the first OTA as a sum of first-order low-pass sections, each driven by its own
// Gaussian samples, one step a clock cycle. The poles are spread evenly on a log scale from 2 Hz to
// 200 kHz with drives that fall as 1/sqrt(pole), so the sum has a 1/f density over the audio band
// (0.15 dB ripple). The sum is scaled from its own analytic density, so the power from 20 Hz to
// 20 kHz is exactly the level given to start().

module dsm_flicker;

    localparam real CLOCK_HZ = 5.12e6;
    localparam real BAND_LOW_HZ = 20.0;
    localparam real BAND_HIGH_HZ = 20e3;
    localparam real LOWEST_POLE_HZ = 2.0;
    localparam real POLES_PER_DECADE = 2.0;
    localparam int SECTIONS = 11;
    localparam real PI = 3.141592653589793;

    real feedback [SECTIONS];
    real drive [SECTIONS];
    real state [SECTIONS];
    real scale = 0.0;

    // Power from 20 Hz to 20 kHz of x[n] = a x[n-1] + w[n] with unit-variance w. Its one-sided
    // density is 2T / (1 - 2a cos(theta) + a^2), whose integral over theta is a closed form.
    function automatic real band_power(input real a);
        real ratio, low, high;
        ratio = (1.0 + a) / (1.0 - a);
        low = $atan(ratio * $tan(PI * BAND_LOW_HZ / CLOCK_HZ));
        high = $atan(ratio * $tan(PI * BAND_HIGH_HZ / CLOCK_HZ));
        return 2.0 / (PI * (1.0 - a * a)) * (high - low);
    endfunction

    // Sections start from their stationary spread, because the slowest takes 80 ms to settle,
    // longer than the records.
    task automatic start(input real level_uv_rms, inout integer seed);
        real pole, total;
        if (!(level_uv_rms > 0.0))
            $fatal(1, "dsm_flicker: flicker level %g uV rms is not positive", level_uv_rms);

        total = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            pole = LOWEST_POLE_HZ * 10.0 ** (k / POLES_PER_DECADE);
            feedback[k] = $exp(-2.0 * PI * pole / CLOCK_HZ);
            drive[k] = (1.0 - feedback[k]) / $sqrt(pole);
            total += drive[k] * drive[k] * band_power(feedback[k]);
        end
        scale = level_uv_rms * 1e-6 / $sqrt(total);

        for (int k = 0; k < SECTIONS; k++)
            state[k] = drive[k] / $sqrt(1.0 - feedback[k] * feedback[k]) * 1e-6 * $dist_normal(seed, 0, 1000000);
    endtask

    task step(inout integer seed, output real sample);
        sample = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            state[k] = feedback[k] * state[k] + drive[k] * 1e-6 * $dist_normal(seed, 0, 1000000);
            sample += state[k];
        end
        sample *= scale;
    endtask

endmodule
