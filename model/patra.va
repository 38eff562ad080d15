`include "constants.vams"
`include "disciplines.vams"

// Each section is written in current form on an internal node with a 1 ohm conductance,
// so the node's voltage is the section's output.
module patra(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;
    electrical source, cascode, booster, rgc, degenerated, pair, pair_high, buffer;
    electrical low_y, low_z, upper_y, upper_z, high_y, high_z, supply, range, bootstrap, sense, correction;

    // modes, set on the instance as the pins are strapped
    (*type="instance"*) parameter integer bwlo = 0 from [0:1];
    (*type="instance"*) parameter integer ocen = 0 from [0:1];

    // input impedance
    parameter real input_voltage = 0.3 from [0:inf);
    parameter real input_resistance = 67 from (0:inf);
    parameter real booster_gain = 4.4 from [0:inf);
    parameter real booster_pole_hz = 1.1G from (0:inf);
    parameter real cascode_pole_hz = 6G from (0:inf);
    parameter real gate_capacitance = 45f from [0:inf);
    parameter real input_capacitance = 0.32p from [0:inf);

    // signal path
    parameter real feedthrough_capacitance = 35f from [0:inf);
    parameter real rgc_transresistance = 710 from (0:inf);
    parameter real rgc_pole_hz = 0.9G from (0:inf);
    parameter real pair_gain = 1.6 from (0:inf);
    parameter real degeneration_zero_hz = 0.45G from (0:inf);
    parameter real degeneration_pole_hz = 0.65G from (0:inf);
    parameter real pair_pole_hz = 2.7G from (0:inf);
    parameter real pair_high_pole_hz = 5G from (0:inf);
    parameter real buffer_gain = 0.85 from (0:inf);
    parameter real buffer_zero_hz = 9G from (0:inf);
    parameter real buffer_pole_hz = 4.6G from (0:inf);

    // low range: range capacitor and its switch on the RGC output, RS bypassed
    parameter real range_pole_hz = 1.7G from (0:inf);
    parameter real range_zero_hz = 17G from (0:inf);
    parameter real bootstrap_pole_hz = 5G from (0:inf);
    parameter real pair_low_gain = 2.1 from (0:inf);
    parameter real degeneration_low_zero_hz = 1.2G from (0:inf);
    parameter real degeneration_low_pole_hz = 1.4G from (0:inf);

    // offset loop: integrator unity-gain frequency and sense low-pass
    parameter real loop_unity_hz = 300k from (0:inf);
    parameter real loop_sense_pole_hz = 2.5M from (0:inf);

    // supply coupling
    parameter real supply_nominal = 1.2 from (0:inf);
    parameter real supply_gain = 1u;
    parameter real supply_low_hz = 100k from (0:inf);
    parameter real supply_low_q = 0.5 from (0:inf);
    parameter real supply_zero_hz = 1 from (0:inf);
    parameter real supply_notch_hz = 1M from (0:inf);
    parameter real supply_notch_q = 0.5 from (0:inf);
    parameter real supply_upper_notch_hz = 1G from (0:inf);
    parameter real supply_upper_notch_q = 0.5 from (0:inf);
    parameter real supply_pole_hz = 1G from (0:inf);
    parameter real supply_pole_q = 1 from (0:inf);
    parameter real supply_high_pole_hz = 2G from (0:inf);
    parameter real supply_high_pole_q = 1 from (0:inf);
    parameter real supply_top_pole_hz = 3G from (0:inf);

    // supply coupling inside the loop while it is on
    parameter real supply_ocl_gain = 1u;
    parameter real supply_ocl_low_hz = 1M from (0:inf);
    parameter real supply_ocl_low_q = 0.15 from (0:inf);
    parameter real supply_ocl_zero_hz = 300k from (0:inf);
    parameter real supply_ocl_notch_hz = 50M from (0:inf);
    parameter real supply_ocl_notch_q = 0.3 from (0:inf);
    parameter real supply_ocl_upper_notch_hz = 2.5G from (0:inf);
    parameter real supply_ocl_upper_notch_q = 0.5 from (0:inf);
    parameter real supply_ocl_pole_hz = 1G from (0:inf);
    parameter real supply_ocl_pole_q = 1 from (0:inf);
    parameter real supply_ocl_high_pole_hz = 3G from (0:inf);
    parameter real supply_ocl_high_pole_q = 1 from (0:inf);
    parameter real supply_ocl_top_pole_hz = 7G from (0:inf);

    // output common mode
    parameter real common_mode = 0.45 from [0:inf);
    parameter real common_mode_supply_gain = 0.8;

    // input-referred noise
    parameter real noise_current = 10p from [0:inf);
    parameter real noise_voltage = 1n from [0:inf);

    real loop_voltage, signal_current, ripple, low_omega, upper_omega, high_omega, low_band, notched, upper_notched;
    real differential, gain, zero_hz, pole_hz, transimpedance;
    real coupling, low_hz, low_q, low_zero_hz, notch_hz, notch_q, upper_notch_hz, upper_notch_q;
    real upper_hz, upper_q, high_hz, high_q, top_hz;

    analog begin
        // input: the common gate sees its source less the booster's output on its gate
        V(source, vss) <+ V(in, vss) - input_voltage + white_noise(noise_voltage * noise_voltage, "input_voltage");

        // booster, with the pole of its cascode node inside the loop
        I(cascode, vss) <+ V(cascode, vss) - booster_gain * V(source, vss)
            + ddt(V(cascode, vss)) / (`M_TWO_PI * cascode_pole_hz);
        I(booster, vss) <+ V(booster, vss) - V(cascode, vss)
            + ddt(V(booster, vss)) / (`M_TWO_PI * booster_pole_hz);

        // channel and gate-source capacitance across the loop
        loop_voltage = V(source, vss) + V(booster, vss);
        signal_current = loop_voltage / (input_resistance * (1 + booster_gain));
        I(in, vss) <+ signal_current + gate_capacitance * ddt(loop_voltage) + input_capacitance * ddt(V(in, vss));
        I(in, vss) <+ white_noise(noise_current * noise_current, "input_current");

        // RGC output: channel current and feedthrough into R1 and its pole
        I(rgc, vss) <+ V(rgc, vss) + ddt(V(rgc, vss)) / (`M_TWO_PI * rgc_pole_hz)
            - rgc_transresistance * (signal_current + feedthrough_capacitance * ddt(V(source, vss)));

        // range capacitor R1 C in series with its switch Rsw C, both scaled to R1
        I(range, vss) <+ ddt(V(range, vss)) / (`M_TWO_PI * range_pole_hz)
            - (V(rgc, vss) - V(range, vss)) * range_zero_hz / range_pole_hz;

        // share of the pair's gate capacitance that RS bootstraps, a capacitance up to the degeneration pole
        I(bootstrap, vss) <+ ddt(V(bootstrap, vss)) / (`M_TWO_PI * bootstrap_pole_hz)
            - (V(rgc, vss) - V(bootstrap, vss)) * degeneration_pole_hz / bootstrap_pole_hz;

        // BWLO switches both onto R1. Each load has its own if statement, because OpenVAF-reloaded compiled
        // them wrongly as two contributions in one block (the full range's supply gain 29 dB off at 1 GHz) and
        // as one product with bwlo (the loop's high-pass corner 12 % off).
        if (bwlo)
            I(rgc, vss) <+ (V(rgc, vss) - V(range, vss)) * range_zero_hz / range_pole_hz;
        if (bwlo)
            I(rgc, vss) <+ (V(rgc, vss) - V(bootstrap, vss)) * degeneration_pole_hz / bootstrap_pole_hz;

        // pair: degeneration zero and pole, the inverting gain with its output pole, one higher pole
        if (bwlo) begin
            gain = pair_low_gain;
            zero_hz = degeneration_low_zero_hz;
            pole_hz = degeneration_low_pole_hz;
        end else begin
            gain = pair_gain;
            zero_hz = degeneration_zero_hz;
            pole_hz = degeneration_pole_hz;
        end
        I(degenerated, vss) <+ V(degenerated, vss) + ddt(V(degenerated, vss)) / (`M_TWO_PI * pole_hz)
            - V(rgc, vss) - ddt(V(rgc, vss)) / (`M_TWO_PI * zero_hz);
        I(pair, vss) <+ V(pair, vss) + gain * V(degenerated, vss)
            + ddt(V(pair, vss)) / (`M_TWO_PI * pair_pole_hz);
        I(pair_high, vss) <+ V(pair_high, vss) - V(pair, vss)
            + ddt(V(pair_high, vss)) / (`M_TWO_PI * pair_high_pole_hz);

        // buffer: follower zero and pole
        I(buffer, vss) <+ V(buffer, vss) + ddt(V(buffer, vss)) / (`M_TWO_PI * buffer_pole_hz)
            - buffer_gain * (V(pair_high, vss) + ddt(V(pair_high, vss)) / (`M_TWO_PI * buffer_zero_hz));

        // supply to differential output, with its own coupling inside the loop while the loop is on
        if (ocen) begin
            coupling = supply_ocl_gain;
            low_hz = supply_ocl_low_hz;
            low_q = supply_ocl_low_q;
            low_zero_hz = supply_ocl_zero_hz;
            notch_hz = supply_ocl_notch_hz;
            notch_q = supply_ocl_notch_q;
            upper_notch_hz = supply_ocl_upper_notch_hz;
            upper_notch_q = supply_ocl_upper_notch_q;
            upper_hz = supply_ocl_pole_hz;
            upper_q = supply_ocl_pole_q;
            high_hz = supply_ocl_high_pole_hz;
            high_q = supply_ocl_high_pole_q;
            top_hz = supply_ocl_top_pole_hz;
        end else begin
            coupling = supply_gain;
            low_hz = supply_low_hz;
            low_q = supply_low_q;
            low_zero_hz = supply_zero_hz;
            notch_hz = supply_notch_hz;
            notch_q = supply_notch_q;
            upper_notch_hz = supply_upper_notch_hz;
            upper_notch_q = supply_upper_notch_q;
            upper_hz = supply_pole_hz;
            upper_q = supply_pole_q;
            high_hz = supply_high_pole_hz;
            high_q = supply_high_pole_q;
            top_hz = supply_top_pole_hz;
        end

        // Each resonance is a pair of states with y' = w z and z' = w (u - y - z/Q), so z is the band-pass
        // output and the notch's s and s^2 terms are taken from the states without a second derivative.
        ripple = V(vdd, vss) - supply_nominal;
        low_omega = `M_TWO_PI * low_hz;
        upper_omega = `M_TWO_PI * upper_hz;

        // low resonance, band-pass with its real zero
        I(low_y, vss) <+ ddt(V(low_y, vss)) / low_omega - V(low_z, vss);
        I(low_z, vss) <+ ddt(V(low_z, vss)) / low_omega - ripple + V(low_y, vss) + V(low_z, vss) / low_q;
        low_band = V(low_z, vss) + V(low_y, vss) * low_zero_hz / low_hz;

        // notch over the upper resonance
        I(upper_y, vss) <+ ddt(V(upper_y, vss)) / upper_omega - V(upper_z, vss);
        I(upper_z, vss) <+ ddt(V(upper_z, vss)) / upper_omega - low_band + V(upper_y, vss) + V(upper_z, vss) / upper_q;
        notched = V(upper_y, vss) + V(upper_z, vss) * upper_hz / (notch_q * notch_hz)
            + (low_band - V(upper_y, vss) - V(upper_z, vss) / upper_q) * (upper_hz / notch_hz) * (upper_hz / notch_hz);

        // upper notch over the high resonance
        high_omega = `M_TWO_PI * high_hz;
        I(high_y, vss) <+ ddt(V(high_y, vss)) / high_omega - V(high_z, vss);
        I(high_z, vss) <+ ddt(V(high_z, vss)) / high_omega - notched + V(high_y, vss) + V(high_z, vss) / high_q;
        upper_notched = V(high_y, vss) + V(high_z, vss) * high_hz / (upper_notch_q * upper_notch_hz)
            + (notched - V(high_y, vss) - V(high_z, vss) / high_q)
            * (high_hz / upper_notch_hz) * (high_hz / upper_notch_hz);

        // real pole
        I(supply, vss) <+ V(supply, vss) + ddt(V(supply, vss)) / (`M_TWO_PI * top_hz) - coupling * upper_notched;

        // offset loop: the sense low-pass of the output referred to the input, integrated into a correction
        // current that IN sinks beside the photocurrent, so the transimpedance gains a high-pass
        differential = V(buffer, vss) + V(supply, vss);
        transimpedance = rgc_transresistance * gain * buffer_gain;
        I(sense, vss) <+ V(sense, vss) + ddt(V(sense, vss)) / (`M_TWO_PI * loop_sense_pole_hz)
            - differential / transimpedance;
        if (ocen) begin
            I(correction, vss) <+ ddt(V(correction, vss)) / (`M_TWO_PI * loop_unity_hz) + V(sense, vss);
            I(in, vss) <+ V(correction, vss);
        end else
            I(correction, vss) <+ V(correction, vss);

        // outputs
        V(outp, vss) <+ common_mode + common_mode_supply_gain * ripple + differential / 2;
        V(outn, vss) <+ common_mode + common_mode_supply_gain * ripple - differential / 2;
    end
endmodule
