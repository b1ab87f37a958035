// =============================================================================
// zap_model.sv: real-number model of the clocked CDS stage
// =============================================================================

`timescale 1ns/1ps

// GAIN pulls low when left open, so a bench written before the gain setting
// runs the stage at gain 4.
module zap_model (
    input  real  col,
    input  logic rowclk,
    input  logic en,
    input  logic init,
    input  tri0  gain,
    output real  outp,
    output real  outn
);

    localparam int MAX_POINTS = 16;
    localparam real PI = 3.14159265358979;

    // settings, index 0 for GAIN low (gain 4) and 1 for GAIN high (gain 1)
    localparam int SETTINGS = 2;

    // nominal design values, replaced by plusargs
    // The closed-loop gains are Cs/Cf over 1 + 1 / (A beta) with 75 dB of A
    // and beta 0.185 and 0.43.
    real closed_gain [SETTINGS] = '{3.996158, 0.999587};
    real voff        [SETTINGS] = '{0.0, 0.0};     // V, differential
    real slew        [SETTINGS] = '{54.0, 54.0};   // V/us differential
    real crossover   [SETTINGS] = '{7.4, 17.2};    // MHz, 40 MHz GBW times beta
    real damping     [SETTINGS] = '{0.66, 0.55};   // 60 and 55 degrees of margin
    real vcm  = 1.5;     // V
    real wake = 1500.0;  // ns from EN, VCM settled
    real step = 0.1;     // ns

    // static transfer, closed-loop gain against differential output
    int  transfer_points [SETTINGS] = '{0, 0};
    real transfer_level  [SETTINGS][MAX_POINTS];
    real transfer_gain   [SETTINGS][MAX_POINTS];

    real natural     [SETTINGS];
    real slew_per_ns [SETTINGS];
    int  setting;
    real reset_level;
    real target;
    real output_level;
    real output_rate;
    realtime enabled_at;
    logic awake;

    function automatic string suffix(input int index);
        return index == 0 ? "_4" : "_1";
    endfunction

    function automatic bit given(input string name);
        real value;
        return $value$plusargs({name, "=%f"}, value) != 0;
    endfunction

    // A parameter given for one gain must come with its partner, so that a
    // fit that left one gain out fails instead of running on a design value.
    function automatic real read_setting(input string name, input int index,
                                         input real fallback);
        real value;
        if (given({name, suffix(0)}) != given({name, suffix(1)}))
            $fatal(1, "zap_model: %s%s and %s%s must be given together",
                name, suffix(0), name, suffix(1));
        if ($value$plusargs({name, suffix(index), "=%f"}, value))
            return value;
        return fallback;
    endfunction

    function automatic real read_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    // closed-loop gain at an output level
    // Linear between the fitted levels and held flat beyond the end points.
    function automatic real gain_at(input int index, input real level);
        int  last;
        real fraction;
        last = transfer_points[index] - 1;
        if (last < 0)
            return closed_gain[index];
        if (level <= transfer_level[index][0])
            return transfer_gain[index][0];
        if (level >= transfer_level[index][last])
            return transfer_gain[index][last];
        for (int i = 1; i <= last; i++) begin
            if (level <= transfer_level[index][i]) begin
                fraction = (level - transfer_level[index][i-1])
                         / (transfer_level[index][i] - transfer_level[index][i-1]);
                return (1.0 - fraction) * transfer_gain[index][i-1]
                     + fraction * transfer_gain[index][i];
            end
        end
        return transfer_gain[index][last];
    endfunction

    // closed-loop output for a column step
    // The gain depends on the output it sets, so the level is found by a few
    // passes of substitution, which converge because the gain varies slowly.
    function automatic real settled_output(input int index, input real difference);
        real level;
        level = closed_gain[index] * difference + voff[index];
        for (int pass = 0; pass < 6; pass++)
            level = gain_at(index, level) * difference + voff[index];
        return level;
    endfunction

    // parameters
    initial begin
        int  count;
        real level;
        real closed;
        vcm  = read_real("vcm", vcm);
        wake = read_real("wake", wake);
        step = read_real("step", step);
        if (step <= 0.0)
            $fatal(1, "zap_model: step must be positive");

        for (int s = 0; s < SETTINGS; s++) begin
            closed_gain[s] = read_setting("gain", s, closed_gain[s]);
            voff[s]        = read_setting("voff", s, voff[s]);
            slew[s]        = read_setting("slew", s, slew[s]);
            crossover[s]   = read_setting("crossover", s, crossover[s]);
            damping[s]     = read_setting("damping", s, damping[s]);
            count          = read_setting("transfer_points", s, 0);
            if (count < 0 || count > MAX_POINTS)
                $fatal(1, "zap_model: transfer_points%s must be 0 to %0d",
                    suffix(s), MAX_POINTS);
            transfer_points[s] = count;

            for (int i = 0; i < count; i++) begin
                if (!$value$plusargs($sformatf("transfer_level%s_%0d=%%f", suffix(s), i), level)
                    || !$value$plusargs($sformatf("transfer_gain%s_%0d=%%f", suffix(s), i), closed))
                    $fatal(1, "zap_model: transfer point %0d of gain%s is missing", i, suffix(s));
                transfer_level[s][i] = level;
                transfer_gain[s][i]  = closed;
                if (closed <= 0.0)
                    $fatal(1, "zap_model: transfer gains must be positive");
                if (i > 0 && transfer_level[s][i] <= transfer_level[s][i-1])
                    $fatal(1, "zap_model: transfer levels must rise");
            end

            if (closed_gain[s] <= 0.0 || crossover[s] <= 0.0 || damping[s] <= 0.0
                || slew[s] <= 0.0)
                $fatal(1, "zap_model: gain, crossover, damping and slew must be positive");

            // A two-pole loop closes with a natural frequency of 2 zeta times
            // its crossover.
            natural[s]     = 2.0 * damping[s] * 2.0 * PI * crossover[s] * 1e-3;
            slew_per_ns[s] = slew[s] * 1e-3;
        end
    end

    // stored reset level
    // The level is followed through PHR and frozen as ROWCLK rises, so the
    // gate's kick on the line after the edge is not stored.
    always @(col or rowclk)
        if (!rowclk)
            reset_level = col;

    // gain setting
    // GAIN switches Cf units only while PHR shorts them, so the setting is
    // taken as ROWCLK rises and holds for that PHA and the PHR after it.
    always @(posedge rowclk) begin
        if ($isunknown(gain))
            $fatal(1, "zap_model: GAIN is unknown as ROWCLK rises");
        setting = gain ? 1 : 0;
    end

    // wake-up
    always @(posedge en)
        enabled_at = $realtime;

    // output in time steps
    // Slew-limited approach to the target, then the second-order response of
    // the closed amplify-phase loop. In PHR the outputs are joined to the
    // inputs, so the differential output heads for zero.
    initial begin
        setting      = 0;
        enabled_at   = 0.0;
        reset_level  = 0.0;
        output_level = 0.0;
        output_rate  = 0.0;
        #0;
        forever begin
            awake = en && !init && ($realtime - enabled_at >= wake);
            if (!awake) begin
                output_level = 0.0;
                output_rate  = 0.0;
                target       = 0.0;
            end else begin
                target = rowclk ? settled_output(setting, reset_level - col) : 0.0;
                output_rate = output_rate + step * (natural[setting] * natural[setting]
                    * (target - output_level)
                    - 2.0 * damping[setting] * natural[setting] * output_rate);
                if (output_rate > slew_per_ns[setting])
                    output_rate = slew_per_ns[setting];
                if (output_rate < -slew_per_ns[setting])
                    output_rate = -slew_per_ns[setting];
                output_level = output_level + step * output_rate;
            end
            outp = vcm + output_level / 2.0;
            outn = vcm - output_level / 2.0;
            #(step);
        end
    end

endmodule
