// =============================================================================
// zap_model.sv: real-number model of the clocked CDS stage
// =============================================================================

`timescale 1ns/1ps

module zap_model (
    input  real  col,
    input  logic rowclk,
    input  logic en,
    input  logic init,
    output real  outp,
    output real  outn
);

    localparam int MAX_POINTS = 16;
    localparam real PI = 3.14159265358979;

    // nominal design values, replaced by plusargs
    real gain      = 4.0;     // Cs/Cf
    real beta      = 0.185;   // amplify-phase feedback factor
    real vcm       = 1.5;     // V
    real voff      = 0.0;     // V, differential
    real open_loop = 5623.0;  // 75 dB
    real slew      = 54.0;    // V/us differential, 27 V/us per side
    real crossover = 7.4;     // MHz, 40 MHz GBW times beta
    real damping   = 0.66;    // 60 degrees of margin
    real wake      = 1500.0;  // ns from EN, VCM settled
    real step      = 0.1;     // ns

    // static transfer, open-loop gain against differential output
    int  transfer_points = 0;
    real transfer_level [MAX_POINTS];
    real transfer_gain  [MAX_POINTS];

    real reset_level;
    real target;
    real output_level;
    real output_rate;
    real natural;
    real slew_per_ns;
    realtime enabled_at;
    logic awake;

    function automatic real read_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    // open-loop gain at an output level
    // Interpolated in 1/A, which stays finite where A is large, and held flat
    // beyond the end points.
    function automatic real open_loop_gain(input real level);
        real inverse;
        real fraction;
        if (transfer_points == 0)
            return open_loop;
        if (level <= transfer_level[0])
            return transfer_gain[0];
        if (level >= transfer_level[transfer_points-1])
            return transfer_gain[transfer_points-1];
        for (int i = 1; i < transfer_points; i++) begin
            if (level <= transfer_level[i]) begin
                fraction = (level - transfer_level[i-1])
                         / (transfer_level[i] - transfer_level[i-1]);
                inverse = (1.0 - fraction) / transfer_gain[i-1]
                        + fraction / transfer_gain[i];
                return 1.0 / inverse;
            end
        end
        return transfer_gain[transfer_points-1];
    endfunction

    // closed-loop output for a column step
    // A depends on the output it sets, so the level is found by a few passes
    // of substitution, which converge because A varies slowly.
    function automatic real settled_output(input real difference);
        real level;
        real closed;
        level = gain * difference + voff;
        for (int pass = 0; pass < 6; pass++) begin
            closed = gain / (1.0 + 1.0 / (open_loop_gain(level) * beta));
            level = closed * difference + voff;
        end
        return level;
    endfunction

    // parameters
    initial begin
        int  count;
        real level;
        real open;
        gain      = read_real("gain", gain);
        beta      = read_real("beta", beta);
        vcm       = read_real("vcm", vcm);
        voff      = read_real("voff", voff);
        open_loop = read_real("open_loop", open_loop);
        slew      = read_real("slew", slew);
        crossover = read_real("crossover", crossover);
        damping   = read_real("damping", damping);
        wake      = read_real("wake", wake);
        step      = read_real("step", step);
        if ($value$plusargs("transfer_points=%d", count))
            transfer_points = count;
        if (transfer_points < 0 || transfer_points > MAX_POINTS)
            $fatal(1, "zap_model: transfer_points must be 0 to %0d", MAX_POINTS);
        for (int i = 0; i < transfer_points; i++) begin
            if (!$value$plusargs($sformatf("transfer_level%0d=%%f", i), level)
                || !$value$plusargs($sformatf("transfer_gain%0d=%%f", i), open))
                $fatal(1, "zap_model: transfer point %0d is missing", i);
            transfer_level[i] = level;
            transfer_gain[i]  = open;
            if (i > 0 && transfer_level[i] <= transfer_level[i-1])
                $fatal(1, "zap_model: transfer levels must rise");
        end
        if (crossover <= 0.0 || damping <= 0.0 || slew <= 0.0 || step <= 0.0)
            $fatal(1, "zap_model: crossover, damping, slew and step must be positive");

        // A two-pole loop closes with a natural frequency of 2 zeta times its
        // crossover.
        natural = 2.0 * damping * 2.0 * PI * crossover * 1e-3;
        slew_per_ns = slew * 1e-3;
    end

    // stored reset level
    // The level is followed through PHR and frozen as ROWCLK rises, so the
    // gate's kick on the line after the edge is not stored.
    always @(col or rowclk)
        if (!rowclk)
            reset_level = col;

    // wake-up
    always @(posedge en)
        enabled_at = $realtime;

    // output in time steps
    // Slew-limited approach to the target, then the second-order response of
    // the closed amplify-phase loop. In PHR the outputs are joined to the
    // inputs, so the differential output heads for zero.
    initial begin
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
                target = rowclk ? settled_output(reset_level - col) : 0.0;
                output_rate = output_rate + step * (natural * natural
                    * (target - output_level) - 2.0 * damping * natural * output_rate);
                if (output_rate > slew_per_ns)
                    output_rate = slew_per_ns;
                if (output_rate < -slew_per_ns)
                    output_rate = -slew_per_ns;
                output_level = output_level + step * output_rate;
            end
            outp = vcm + output_level / 2.0;
            outn = vcm - output_level / 2.0;
            #(step);
        end
    end

endmodule
