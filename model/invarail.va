// Invarail behavioural model

`include "disciplines.vams"
`include "constants.vams"

module invarail(VIN, VOUT, SENSE, GND, VREF, TEST_EN, LOAD_EN, WIN_OK);
    inout VIN, VOUT, SENSE, GND, VREF, TEST_EN, LOAD_EN, WIN_OK;
    electrical VIN, VOUT, SENSE, GND, VREF, TEST_EN, LOAD_EN, WIN_OK;
    electrical fb, coupled, e, boost, drive, g, kick, hold;

    // The defaults are the fit at tt (3.3 V, 27 C). The model bench writes its own card at each corner.

    // Divider
    parameter real divider_ratio = 0.5 from (0:1);
    parameter real divider_resistance = 6.84652e+08 from (0:inf);

    // Boost, the buffer's copy of the load charging CB against the diode MD
    parameter real load_reference = 20e-3 from (0:inf);
    parameter real boost_standing = 6.26203e-12 from (0:inf);
    parameter real boost_slope = 8.67674e-06 from (0:inf);
    parameter real boost_swing = 0.0554523 from (0:inf);
    parameter real boost_capacitance = 1.14208e-11 from (0:inf);

    // Error amplifier, FB to E, at no load and with the boost of the reference load
    parameter real amp_gain = 99.3451 from (0:inf);
    parameter real amp_gain_heavy = 228.668 from (0:inf);
    parameter real amp_pole1 = 3097.64 from (0:inf);
    parameter real amp_pole1_heavy = 31141.4 from (0:inf);
    parameter real amp_pole2 = 411520 from (0:inf);
    parameter real amp_coupling = 19.196 from [0:inf);
    parameter real amp_coupling_heavy = 15.6421 from [0:inf);
    parameter real amp_coupling_pole = 59566.2 from (0:inf);
    parameter real amp_coupling_pole_heavy = 1.31826e+06 from (0:inf);
    parameter real amp_coupling_swing = 0.0347476 from (0:inf);
    parameter real amp_offset = -0.001655;
    parameter real amp_offset_heavy = -0.003915;
    parameter real amp_rest = 2.11583;
    parameter real amp_rest_heavy = 1.04735;
    parameter real amp_floor = 0.060304;
    parameter real amp_headroom = 0.63103;

    // Buffer, E to G
    parameter real buffer_input = 2.11579;
    parameter real buffer_rest = 2.76969;
    parameter real buffer_gain = 0.695268 from (0:inf);
    parameter real buffer_floor = 0.0642083;
    parameter real buffer_source = 5.15717e-08 from (0:inf);
    parameter real buffer_source_slope = 0.00106612 from [0:inf);
    parameter real buffer_sink = 0.00172801 from (0:inf);
    parameter real buffer_sink_slope = 0 from [0:inf);
    parameter real buffer_linear = 0.0328813 from (0:inf);
    parameter real buffer_pole = 89125.1 from (0:inf);
    parameter real gate_capacitance = 2.12421e-12 from (0:inf);

    // Pass device, EKV-like PMOS with its width in the specific current
    parameter real pass_specific = 0.0015558 from (0:inf);
    parameter real pass_threshold = 0.944;
    parameter real pass_slope = 1.7875 from (0:inf);

    // Overshoot discharge through M17
    parameter real m17_standing = 1.91682e-07 from (0:inf);
    parameter real m17_swing = 0.0961714 from (0:inf);
    parameter real m17_coupling = 0.922613 from [0:1];
    parameter real m17_recovery = 8.0624e-06 from (0:inf);

    // Window comparator and test load
    parameter real window_tap = 0.5 from (0:1);
    parameter real window_low = 0.971673 from (0:1);
    parameter real window_high = 1.02812 from (1:inf);
    parameter real window_sharpness = 1e-3 from (0:inf);
    parameter real window_track = 1e-6 from (0:inf);
    parameter real window_droop = 1.0 from (0:inf);
    parameter real window_output_resistance = 1e3 from (0:inf);
    parameter real test_bleed = 0.00100291 from [0:inf);
    parameter real test_load = 0.00990324 from [0:inf);
    parameter real logic_threshold = 0.9;
    parameter real logic_width = 0.05 from (0:inf);

    // Supply
    parameter real ground_current = 1e-6 from [0:inf);

    real vin, vout, thermal, target, ceiling, e_clamped, g_target;
    real x, pull_static, pull_down, pass_current, source_current, sink_current, buffer_current;
    real pinch, forward, reverse, m17_current, test_on, load_on, held, inside;
    real coupling_drive, alive, share, boosted, bandwidth, place, coupling, gain, pole1, coupling_pole, offset, rest, boost_full, boost_feed, boost_current;

    // Smooth maximum and minimum
    analog function real smooth_max;
        input a, b, w;
        real a, b, w;
        smooth_max = 0.5 * (a + b + sqrt((a - b) * (a - b) + w * w));
    endfunction

    analog function real smooth_min;
        input a, b, w;
        real a, b, w;
        smooth_min = 0.5 * (a + b - sqrt((a - b) * (a - b) + w * w));
    endfunction

    // Square of the EKV interpolation
    analog function real ekv;
        input v;
        real v, soft;
        begin
            if (v > 40.0)
                soft = v;
            else
                soft = ln(1.0 + exp(v));
            ekv = soft * soft;
        end
    endfunction

    analog begin
        vin = V(VIN, GND);
        vout = V(VOUT, GND);
        thermal = $vt;
        alive = 0.5 * (1.0 + tanh((vout - 0.2) / 0.05));

        // Divider and second pole at FB
        I(SENSE, GND) <+ V(SENSE, GND) / divider_resistance;
        I(fb, GND) <+ V(fb, GND) - divider_ratio * V(SENSE, GND)
            + ddt(V(fb, GND)) / (`M_TWO_PI * amp_pole2);

        // Pass device
        pinch = (V(VIN, g) - pass_threshold) / pass_slope;
        forward = ekv(pinch / (2.0 * thermal));
        reverse = ekv((pinch - V(VIN, VOUT)) / (2.0 * thermal));
        pass_current = pass_specific * (forward - reverse);
        I(VIN, VOUT) <+ pass_current;

        // Charge CB with the buffer's copy of the load, against MD's exponential current.
        // The equation is scaled by the boost at the reference load, since the standing boost is picoamperes.
        boost_full = boost_slope * load_reference;
        boost_feed = boost_standing + boost_slope * smooth_max(pass_current, 0.0, 1e-9);
        boost_current = boost_standing * limexp(V(boost, GND) / boost_swing);
        I(boost, GND) <+ ddt(V(boost, GND)) * boost_capacitance / boost_full + (boost_current - boost_feed) / boost_full;

        // Amplifier figures between no load and the reference load, each taken where the loop holds E.
        // The static figures follow the load, since E's place in the output range sets them.
        share = smooth_min(smooth_max(pass_current, 0.0, 1e-9) / load_reference, 1.0, 0.05);
        gain = 1.0 / (1.0 / amp_gain + share * (1.0 / amp_gain_heavy - 1.0 / amp_gain));
        offset = amp_offset + share * (amp_offset_heavy - amp_offset);
        rest = amp_rest + share * (amp_rest_heavy - amp_rest);

        // Move the bandwidth and Cc's corner with MD's current, since the boost sets the currents of M1 and M5
        boosted = smooth_min(smooth_max(boost_current - boost_standing, 0.0, 1e-3 * boost_full) / boost_full, 1.25, 0.05);
        bandwidth = amp_gain * amp_pole1 + boosted * (amp_gain_heavy * amp_pole1_heavy - amp_gain * amp_pole1);
        pole1 = bandwidth / gain;
        coupling_pole = amp_coupling_pole + boosted * (amp_coupling_pole_heavy - amp_coupling_pole);

        // Amplifier target within its output range
        ceiling = smooth_max(vin - amp_headroom, amp_floor + 0.1, 0.02);
        target = rest + gain * (V(fb, GND) - V(VREF, GND) - offset);
        target = smooth_min(smooth_max(target, amp_floor, 0.02), ceiling, 0.02);
        // Keep the clamp's corners narrow, since the pull term below would otherwise shift E near the ceiling, as at ff_hot
        e_clamped = smooth_min(smooth_max(V(e, GND), amp_floor, 0.002), ceiling, 0.002);

        // Lower Cc's plateau as E falls, since ML5's gate adds to E's capacitance once it turns on
        place = (amp_rest - e_clamped) / (amp_rest - amp_rest_heavy);
        place = smooth_min(smooth_max(place, 0.0, 0.05), 1.0, 0.05);
        coupling = amp_coupling + place * (amp_coupling_heavy - amp_coupling);

        // Couple VOUT into E through Cc, whose current M5 passes only up to its own corner.
        // M5's current grows exponentially as FOLD_E falls.
        // Keep every ddt() with a constant factor, since OpenVAF's implicit equations for a varying one stall the transient.
        coupling_drive = amp_coupling_swing * (1.0 - limexp((V(coupled, GND) - vout) / amp_coupling_swing));
        I(coupled, GND) <+ ddt(V(coupled, GND)) / (`M_TWO_PI * amp_coupling_pole)
            - coupling_drive * coupling_pole / amp_coupling_pole;

        // Settle E through the first pole.
        // The second term pulls E back quickly once Cc drives it past its range.
        I(e, GND) <+ ddt(V(e, GND)) / (`M_TWO_PI * amp_pole1)
            + (V(e, GND) - target + 100.0 * (V(e, GND) - e_clamped)) * pole1 / amp_pole1
            - coupling * coupling_drive * coupling_pole / amp_pole1;

        // Buffer's static map from E to G, and its source and sink limits, which follow the load
        g_target = buffer_rest + buffer_gain * (e_clamped - buffer_input);
        g_target = smooth_min(smooth_max(g_target, buffer_floor, 0.02), vin, 0.02);
        source_current = buffer_source + buffer_source_slope * smooth_max(pass_current, 0.0, 1e-9);
        sink_current = buffer_sink + buffer_sink_slope * smooth_max(pass_current, 0.0, 1e-9);
        sink_current = smooth_max(sink_current, 2.0 * source_current, 1e-9);

        // Pull G up with the fixed source, down through M14 growing exponentially to its limit
        x = (g_target - V(g, GND)) / buffer_linear;
        pull_static = sink_current * source_current * limexp(-x)
            / (sink_current - source_current + source_current * limexp(-x));

        // Let the pull-down follow in the log domain, since its inner nodes charge with its own current
        pull_down = buffer_source * limexp(V(drive, GND));
        I(drive, GND) <+ ddt(V(drive, GND)) / (`M_TWO_PI * buffer_pole) - (pull_static - pull_down) / buffer_source;
        buffer_current = source_current - pull_down;
        I(g, GND) <+ ddt(gate_capacitance * V(g, GND)) - buffer_current;
        I(VIN, g) <+ 1e-12 * V(VIN, g);

        // M17 kicked through Cb and recovering through Rb
        I(kick, GND) <+ V(kick, GND) + m17_recovery * ddt(V(kick, GND) - m17_coupling * V(g, GND));
        m17_current = m17_standing * limexp(V(kick, GND) / m17_swing);
        I(VOUT, GND) <+ m17_current * alive;

        // Test load, 1 mA bleed and 10 mA step
        test_on = 0.5 * (1.0 + tanh((V(TEST_EN, GND) - logic_threshold) / logic_width));
        load_on = 0.5 * (1.0 + tanh((V(LOAD_EN, GND) - logic_threshold) / logic_width));
        I(VOUT, GND) <+ test_on * (test_bleed + load_on * test_load) * alive;

        // Hold the middle tap when LOAD_EN rises
        held = V(hold, GND) / window_tap;
        I(hold, GND) <+ window_track * ddt(V(hold, GND))
            + (V(hold, GND) - window_tap * vout) * ((1.0 - load_on) + load_on * window_track / window_droop);

        // Trip points around the held value
        inside = 0.5 * (1.0 + tanh((vout - window_low * held) / window_sharpness))
            * 0.5 * (1.0 + tanh((window_high * held - vout) / window_sharpness));
        I(WIN_OK, GND) <+ (V(WIN_OK, GND) - test_on * inside * vout) / window_output_resistance;

        // Ground current and logic inputs
        I(VIN, GND) <+ ground_current * tanh(vin / 0.2);
        I(VREF, GND) <+ 1e-12 * V(VREF, GND);
        I(TEST_EN, GND) <+ 1e-12 * V(TEST_EN, GND);
        I(LOAD_EN, GND) <+ 1e-12 * V(LOAD_EN, GND);
    end
endmodule
