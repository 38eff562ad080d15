`include "constants.vams"
`include "disciplines.vams"

// Behavioural model of PATRA, differential output from the photocurrent out of in.
// Every section is written in current form on an internal node with a 1 ohm
// conductance, so each internal node voltage is the section's output in volts.
module patra(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;
    electrical branch_mid, rgc, degenerated, pair, buffer, supply;
    branch (in, branch_mid) input_resistor;
    branch (branch_mid, vss) input_inductor;

    // input impedance
    parameter real input_voltage = 0.3 from [0:inf);
    parameter real input_resistance = 70 from (0:inf);
    parameter real input_inductance = 10n from [0:inf);
    parameter real input_capacitance = 0.3p from [0:inf);

    // signal path
    parameter real rgc_transresistance = 700 from (0:inf);
    parameter real rgc_pole_hz = 1.6G from (0:inf);
    parameter real pair_gain = 1.6 from (0:inf);
    parameter real degeneration_zero_hz = 1.6G from (0:inf);
    parameter real degeneration_pole_hz = 2.7G from (0:inf);
    parameter real pair_pole_hz = 4G from (0:inf);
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
        // photodiode node: shunt capacitance and the signal branch Rin + sLin
        I(in, vss) <+ input_capacitance * ddt(V(in, vss));
        I(in, vss) <+ white_noise(noise_current * noise_current, "input_current");
        I(input_resistor) <+ V(input_resistor) / input_resistance;
        I(input_resistor) <+ white_noise(pow(noise_voltage / input_resistance, 2), "input_voltage");
        V(input_inductor) <+ input_voltage + input_inductance * ddt(I(input_inductor));
        signal_current = I(input_inductor);

        // RGC output pole
        I(rgc, vss) <+ V(rgc, vss) - rgc_transresistance * signal_current
            + ddt(V(rgc, vss)) / (`M_TWO_PI * rgc_pole_hz);

        // pair: degeneration zero and pole, then the inverting gain and its output pole
        I(degenerated, vss) <+ V(degenerated, vss) + ddt(V(degenerated, vss)) / (`M_TWO_PI * degeneration_pole_hz)
            - V(rgc, vss) - ddt(V(rgc, vss)) / (`M_TWO_PI * degeneration_zero_hz);
        I(pair, vss) <+ V(pair, vss) + pair_gain * V(degenerated, vss)
            + ddt(V(pair, vss)) / (`M_TWO_PI * pair_pole_hz);

        // buffer
        I(buffer, vss) <+ V(buffer, vss) - buffer_gain * V(pair, vss)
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
