# a fitted card near the tt fit of the extracted core, for tests with known answers
CARD = dict(
    input_voltage=0.41, input_resistance=71.8, booster_gain=4.38, booster_pole_hz=1.14e9, cascode_pole_hz=6.5e9,
    gate_capacitance=47e-15, input_capacitance=0.32e-12, feedthrough_capacitance=36e-15, rgc_transresistance=711.0,
    rgc_pole_hz=0.91e9, pair_gain=1.61, degeneration_zero_hz=0.452e9, degeneration_pole_hz=0.669e9,
    pair_pole_hz=2.51e9, pair_high_pole_hz=5.3e9, buffer_gain=0.857, buffer_zero_hz=9.04e9, buffer_pole_hz=4.66e9,
    supply_nominal=1.2, supply_gain=1.8e-4, supply_low_hz=87e3, supply_low_q=0.51, supply_notch_hz=1.5e6,
    supply_notch_q=0.31, supply_upper_notch_hz=0.97e9, supply_upper_notch_q=7.7, supply_pole_hz=1.03e9,
    supply_pole_q=1.3, supply_high_pole_hz=2.15e9, supply_high_pole_q=2.3, supply_top_pole_hz=2.3e9, common_mode=0.55,
    common_mode_supply_gain=0.79, noise_current=15.7e-12, noise_voltage=1.54e-9, supply_zero_hz=1.0,
    range_pole_hz=1.7e9, range_zero_hz=17e9, bootstrap_pole_hz=4.6e9, pair_low_gain=2.07, degeneration_low_zero_hz=1.16e9,
    degeneration_low_pole_hz=1.4e9, loop_unity_hz=300e3, loop_sense_pole_hz=2.5e6, supply_ocl_gain=0.285,
    supply_ocl_low_hz=1.03e6, supply_ocl_low_q=0.063, supply_ocl_zero_hz=104e3, supply_ocl_notch_hz=94e6,
    supply_ocl_notch_q=0.31, supply_ocl_upper_notch_hz=2.56e9, supply_ocl_upper_notch_q=3.7, supply_ocl_pole_hz=0.61e9,
    supply_ocl_pole_q=0.6, supply_ocl_high_pole_hz=3.06e9, supply_ocl_high_pole_q=0.96, supply_ocl_top_pole_hz=7.0e9,
)
