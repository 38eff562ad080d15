`include "constants.vams"
`include "disciplines.vams"

// Each section is written in current form on an internal node with a 1 ohm conductance,
// so the node's voltage is the section's output.
module patra(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;
    electrical source, booster, rgc, degenerated, pair, pair_high, buffer, supply;

    // input impedance
    parameter real input_voltage = 0.3 from [0:inf);
    parameter real input_resistance = 67 from (0:inf);
    parameter real booster_gain = 2.4 from [0:inf);
    parameter real booster_pole_hz = 1G from (0:inf);
    parameter real input_capacitance = 0.3p from [0:inf);

    // signal path
    parameter real rgc_transresistance = 700 from (0:inf);
    parameter real rgc_pole_hz = 0.8G from (0:inf);
    parameter real pair_gain = 1.6 from (0:inf);
    parameter real degeneration_zero_hz = 0.45G from (0:inf);
    parameter real degeneration_pole_hz = 0.65G from (0:inf);
    parameter real pair_pole_hz = 2.7G from (0:inf);
    parameter real pair_high_pole_hz = 5G from (0:inf);
    parameter real buffer_gain = 0.85 from (0:inf);
    parameter real buffer_pole_hz = 8G from (0:inf);

    // supply coupling and output common mode
    parameter real supply_nominal = 1.2 from (0:inf);
    parameter real supply_gain = 1u;
    parameter real supply_zero_hz = 10M from (0:inf);
    parameter real supply_pole_hz = 1G from (0:inf);
    parameter real common_mode = 0.45 from [0:inf);
    parameter real common_mode_supply_gain = 0.8;

    // input-referred noise
    parameter real noise_current = 10p from [0:inf);
    parameter real noise_voltage = 1n from [0:inf);

    real signal_current, ripple, differential;

    analog begin
        // input: the common gate sees its source less the booster's output on its gate
        V(source, vss) <+ V(in, vss) - input_voltage + white_noise(noise_voltage * noise_voltage, "input_voltage");
        I(booster, vss) <+ V(booster, vss) - booster_gain * V(source, vss)
            + ddt(V(booster, vss)) / (`M_TWO_PI * booster_pole_hz);
        signal_current = (V(source, vss) + V(booster, vss)) / (input_resistance * (1 + booster_gain));
        I(in, vss) <+ signal_current + input_capacitance * ddt(V(in, vss));
        I(in, vss) <+ white_noise(noise_current * noise_current, "input_current");

        // RGC output pole
        I(rgc, vss) <+ V(rgc, vss) - rgc_transresistance * signal_current
            + ddt(V(rgc, vss)) / (`M_TWO_PI * rgc_pole_hz);

        // pair: degeneration zero and pole, the inverting gain with its output pole, one higher pole
        I(degenerated, vss) <+ V(degenerated, vss) + ddt(V(degenerated, vss)) / (`M_TWO_PI * degeneration_pole_hz)
            - V(rgc, vss) - ddt(V(rgc, vss)) / (`M_TWO_PI * degeneration_zero_hz);
        I(pair, vss) <+ V(pair, vss) + pair_gain * V(degenerated, vss)
            + ddt(V(pair, vss)) / (`M_TWO_PI * pair_pole_hz);
        I(pair_high, vss) <+ V(pair_high, vss) - V(pair, vss)
            + ddt(V(pair_high, vss)) / (`M_TWO_PI * pair_high_pole_hz);

        // buffer
        I(buffer, vss) <+ V(buffer, vss) - buffer_gain * V(pair_high, vss)
            + ddt(V(buffer, vss)) / (`M_TWO_PI * buffer_pole_hz);

        // supply to differential output, one zero and one pole
        ripple = V(vdd, vss) - supply_nominal;
        I(supply, vss) <+ V(supply, vss) + ddt(V(supply, vss)) / (`M_TWO_PI * supply_pole_hz)
            - supply_gain * (ripple + ddt(ripple) / (`M_TWO_PI * supply_zero_hz));

        // outputs
        differential = V(buffer, vss) + V(supply, vss);
        V(outp, vss) <+ common_mode + common_mode_supply_gain * ripple + differential / 2;
        V(outn, vss) <+ common_mode + common_mode_supply_gain * ripple - differential / 2;
    end
endmodule
