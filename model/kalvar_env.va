// Kalvar envelope model

`include "constants.vams"
`include "disciplines.vams"

module kalvar_env(in_i, in_q, out_i, out_q, adapt_en, force_en, sel0, sel1, sel2, sel3, cmp, bias_hi, v_det, mirror);
    inout in_i, in_q, out_i, out_q;
    inout adapt_en, force_en, sel0, sel1, sel2, sel3;
    inout cmp, bias_hi, v_det, mirror;
    electrical in_i, in_q, out_i, out_q;
    electrical adapt_en, force_en, sel0, sel1, sel2, sel3;
    electrical cmp, bias_hi, v_det, mirror;

    // The envelope nodes carry the carrier's complex peak voltage across 50 ohm, so 0.3162 V
    // is 0 dBm. in_i and in_q are the incident wave at rf_in, out_i and out_q the voltage at rf_out.
    // v_det is the detector over rep_e and mirror the VGA bias state from 0 to 1.

    // Each state is an RC equation on its own node, scaled by time_scale so that the
    // node's conductance stays near one siemens for the simulator.
    electrical hold, decision, share;

    // Defaults are the model bench's fit at tt.

    // chain at default bias
    parameter real gain0_db = 27.3827;
    parameter real phase0_deg = 90.4354;
    parameter real asat0 = 1.11189 from (0:inf);
    parameter real knee0 = 2.87163 from (0.2:inf);
    parameter real amam0_2 = -0.141605;
    parameter real amam0_4 = -0.0989517;
    parameter real amam0_6 = -0.0669017;
    parameter real ampm0_2_deg = -5.24354;
    parameter real ampm0_4_deg = -1.3753;
    parameter real ampm0_bend = 0.135813 from [0:inf);
    parameter real ampm0_low_deg = 1.029;
    parameter real ampm0_knee = 0.182688 from (0:inf);

    // chain at maximum bias
    parameter real gain1_db = 27.8609;
    parameter real phase1_deg = 91.8702;
    parameter real asat1 = 1.10398 from (0:inf);
    parameter real knee1 = 2.87214 from (0.2:inf);
    parameter real amam1_2 = -0.132588;
    parameter real amam1_4 = -0.106539;
    parameter real amam1_6 = -0.0610614;
    parameter real ampm1_2_deg = -5.00406;
    parameter real ampm1_4_deg = -1.65775;
    parameter real ampm1_bend = 0.148987 from [0:inf);
    parameter real ampm1_low_deg = 1.05411;
    parameter real ampm1_knee = 0.1838 from (0:inf);

    // detector law, v_det over rep_e against the output peak voltage
    parameter real law0 = -0.0079492;
    parameter real law1 = 0.185145;
    parameter real law2 = 0.955983;
    parameter real law3 = -2.26737;
    parameter real law4 = 2.92802;
    parameter real law5 = -1.33097;
    parameter real law_span = 0.911619 from (0:inf);
    parameter real tau_attack = 1.01291e-10 from (0:inf);
    parameter real decay_slew = 1.32485e+08 from (0:inf);

    // comparator, thresholds in volts of v_det over rep_e
    parameter real v_rise = 0.0998948;
    parameter real v_fall = 0.0860382;
    parameter real tau_rise = 6.18876e-10 from (0:inf);
    parameter real tau_fall = 5.78439e-10 from (0:inf);
    parameter real comp_width = 0.3e-3 from (0:inf);

    // VGA mirror, bias_hi edge to the gain step
    parameter real tau_up = 9.07334e-11 from (0:inf);
    parameter real tau_down = 7.57668e-11 from (0:inf);

    // test taps, volts over rep_e
    parameter real tap0 = 0.0568266;
    parameter real tap1 = 0.0617385;
    parameter real tap2 = 0.0669385;
    parameter real tap3 = 0.0724791;
    parameter real tap4 = 0.0784125;
    parameter real tap5 = 0.084765;
    parameter real tap6 = 0.0915628;
    parameter real tap7 = 0.0988451;
    parameter real tap8 = 0.106625;
    parameter real tap9 = 0.114771;
    parameter real tap10 = 0.123769;
    parameter real tap11 = 0.133211;
    parameter real tap12 = 0.143269;
    parameter real tap13 = 0.153969;
    parameter real tap14 = 0.165362;
    parameter real tap15 = 0.177475;

    // ports
    parameter real vdd = 1.2 from (0:inf);
    parameter real logic_width = 0.03 from (0:inf);
    parameter real r_out = 1.0 from (0:inf);
    parameter real r_logic = 100.0 from (0:inf);
    parameter real time_scale = 1e-9 from (0:inf);

    real xi, xq, amp, u, g_mag, g_phase, gr0, gi0, gr1, gi1, gr, gi, yi, yq, out_amp;
    real law, span, delta, rate, v_sense, v_forced, v_used, threshold, goal, state_rate;
    real adapt, forced, s0, s1, s2, s3, m0, m1, m2, m3, m4, m5, m6, m7, n0, n1, n2, n3, k0, k1;
    real tripped, high;

    analog begin
        // logic inputs, smooth around half of vdd
        adapt = 0.5 * (1 + tanh((V(adapt_en) - 0.5 * vdd) / logic_width));
        forced = 0.5 * (1 + tanh((V(force_en) - 0.5 * vdd) / logic_width));
        s0 = 0.5 * (1 + tanh((V(sel0) - 0.5 * vdd) / logic_width));
        s1 = 0.5 * (1 + tanh((V(sel1) - 0.5 * vdd) / logic_width));
        s2 = 0.5 * (1 + tanh((V(sel2) - 0.5 * vdd) / logic_width));
        s3 = 0.5 * (1 + tanh((V(sel3) - 0.5 * vdd) / logic_width));

        // complex gain at default bias
        xi = V(in_i);
        xq = V(in_q);
        amp = sqrt(xi * xi + xq * xq + 1e-18);
        u = pow(10, gain0_db / 20) * amp / asat0;
        g_mag = pow(10, gain0_db / 20) * (1 + (amam0_2 + (amam0_4 + amam0_6 * u * u) * u * u) * u * u / (1 + pow(u, 6)))
                / pow(1 + pow(u, 2 * knee0), 0.5 / knee0);
        g_phase = (phase0_deg + (ampm0_2_deg + ampm0_4_deg * u * u) * u * u / (1 + ampm0_bend * pow(u, 4))
                   + ampm0_low_deg * u * u / (u * u + ampm0_knee * ampm0_knee)) * `M_PI / 180;
        gr0 = g_mag * cos(g_phase);
        gi0 = g_mag * sin(g_phase);

        // complex gain at maximum bias
        u = pow(10, gain1_db / 20) * amp / asat1;
        g_mag = pow(10, gain1_db / 20) * (1 + (amam1_2 + (amam1_4 + amam1_6 * u * u) * u * u) * u * u / (1 + pow(u, 6)))
                / pow(1 + pow(u, 2 * knee1), 0.5 / knee1);
        g_phase = (phase1_deg + (ampm1_2_deg + ampm1_4_deg * u * u) * u * u / (1 + ampm1_bend * pow(u, 4))
                   + ampm1_low_deg * u * u / (u * u + ampm1_knee * ampm1_knee)) * `M_PI / 180;
        gr1 = g_mag * cos(g_phase);
        gi1 = g_mag * sin(g_phase);

        // blend the two states by the mirror's own state
        gr = (1 - V(share)) * gr0 + V(share) * gr1;
        gi = (1 - V(share)) * gi0 + V(share) * gi1;
        yi = xi * gr - xq * gi;
        yq = xi * gi + xq * gr;
        out_amp = sqrt(yi * yi + yq * yq + 1e-18);
        I(out_i) <+ (V(out_i) - yi) / r_out;
        I(out_q) <+ (V(out_q) - yq) / r_out;

        // Extend the law along its slope beyond the fitted span, where the polynomial would bend.
        span = out_amp < law_span ? out_amp : law_span;
        law = law0 + span * (law1 + span * (law2 + span * (law3 + span * (law4 + span * law5))));
        if (out_amp > law_span)
            law = law + (out_amp - law_span)
                  * (law1 + span * (2 * law2 + span * (3 * law3 + span * (4 * law4 + span * 5 * law5))));

        // Charge the hold node through the follower with a lag, and discharge it at the
        // sink's slew. The tanh joins the two with one slope where they meet.
        delta = law - V(hold);
        if (delta >= 0)
            rate = delta / tau_attack;
        else
            rate = decay_slew * tanh(delta / (decay_slew * tau_attack));
        I(hold) <+ time_scale * ddt(V(hold)) - time_scale * rate;

        // select the test tap, sel0 the lowest bit as in the ladder's mux
        m0 = tap0 + s0 * (tap1 - tap0);
        m1 = tap2 + s0 * (tap3 - tap2);
        m2 = tap4 + s0 * (tap5 - tap4);
        m3 = tap6 + s0 * (tap7 - tap6);
        m4 = tap8 + s0 * (tap9 - tap8);
        m5 = tap10 + s0 * (tap11 - tap10);
        m6 = tap12 + s0 * (tap13 - tap12);
        m7 = tap14 + s0 * (tap15 - tap14);
        n0 = m0 + s1 * (m1 - m0);
        n1 = m2 + s1 * (m3 - m2);
        n2 = m4 + s1 * (m5 - m4);
        n3 = m6 + s1 * (m7 - m6);
        k0 = n0 + s2 * (n1 - n0);
        k1 = n2 + s2 * (n3 - n2);
        v_forced = k0 + s3 * (k1 - k0);

        // force_en replaces the detector by the tap
        v_sense = V(hold);
        v_used = v_sense + forced * (v_forced - v_sense);
        I(v_det) <+ (V(v_det) - v_used) / r_logic;

        // Move the threshold from the rise to the fall level as the decision sets. This
        // positive feedback holds the state between the two levels.
        threshold = v_rise - (v_rise - v_fall) * V(decision);
        goal = 0.5 * (1 + tanh((v_used - threshold) / comp_width));
        state_rate = 1 / tau_fall + (1 / tau_rise - 1 / tau_fall) * 0.5 * (1 + tanh((goal - V(decision)) / 0.05));
        I(decision) <+ time_scale * ddt(V(decision)) + time_scale * state_rate * (V(decision) - goal);

        // comparator output and the glue's AND gate
        tripped = 0.5 * (1 + tanh((V(decision) - 0.5) / 0.05));
        high = tripped * adapt;
        I(cmp) <+ (V(cmp) - vdd * tripped) / r_logic;
        I(bias_hi) <+ (V(bias_hi) - vdd * high) / r_logic;

        // mirror node, bias_hi edge to the VGA current
        rate = 1 / tau_down + (1 / tau_up - 1 / tau_down) * 0.5 * (1 + tanh((high - V(share)) / 0.05));
        I(share) <+ time_scale * ddt(V(share)) + time_scale * rate * (V(share) - high);
        I(mirror) <+ (V(mirror) - V(share)) / r_logic;
    end
endmodule
