"""Model bench: fits the behavioural model to the block responses of one corner and compares its bandwidth."""

import json
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from measure.raw import RawError, read
from model import fit, ngspice
from model.ngspice import OSDI, ROOT, SPICEINIT, STDCELLS, log_problems

SOURCE = ROOT / "model" / "patra.va"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    """A run that failed or left out what the fit needs."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    values = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names {values[name]}, which does not exist")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model first")
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']}") from None
    return values


def prepare(folder, header, netlist, vdd):
    """The kit's ngspice start-up with the model added, and the includes that the decks name."""
    if not SPICEINIT.is_file():
        raise BenchError(f"the kit's ngspice start-up file {SPICEINIT} is missing")
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + f"\nosdi '{OSDI}'\n")
    if not STDCELLS.is_file():
        raise BenchError(f"the kit's standard cells {STDCELLS} are missing")
    benches = ROOT / "benches"
    (folder / "design.inc").write_text(
        f".include {header}\n.include {netlist}\n.include {STDCELLS}\n.include {ROOT / 'spice' / 'patra.spice'}\n"
        f".include {benches / 'photodiode.sp'}\n.include {benches / 'loads.sp'}\n.include {benches / 'modes.sp'}\n"
    )
    (folder / "model.inc").write_text(
        f".param vdd={vdd}\n.include {benches / 'photodiode.sp'}\n.include {benches / 'loads.sp'}\n"
        f".include patra_fitted.inc\n"
    )


def model_parameters(source=SOURCE):
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(source).read_text(), re.MULTILINE)
    if not names:
        raise BenchError(f"{source} declares no parameters")
    return names


def simulate(folder, deck):
    """Runs one deck in the folder and returns the figures that it echoed."""
    shutil.copy(ROOT / "benches" / "model" / deck, folder / deck)
    output, _ = ngspice.run(folder / deck)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{deck}: can't read {line.strip()!r}") from None
    return figures


def differential(plot, plus, minus):
    return plot.vector(plus) - plot.vector(minus)


def block_responses(folder):
    """Each block's response and its sweep from the raw files of the block deck."""
    rgc = read(folder / "rgc.raw")
    frequency = np.real(rgc.vector("frequency"))
    current = rgc.vector("i(vsense)")
    blocks = {
        "frequency": frequency,
        "impedance": rgc.vector("v(in)") / current,
        "rgc": differential(rgc, "v(xdut.xcore.ro_s)", "v(xdut.xcore.ro_d)") / current,
        "whole": differential(rgc, "v(outp)", "v(outn)"),
        "photodiode": (-1 - current) / (2j * np.pi * frequency * rgc.vector("v(in)")),
    }
    pair = read(folder / "pair.raw")
    blocks["pair"] = differential(pair, "v(xdut.dp)", "v(xdut.dn)") / differential(
        pair, "v(xdut.xcore.ro_s)", "v(xdut.xcore.ro_d)")
    buffer = read(folder / "buffer.raw")
    blocks["buffer"] = differential(buffer, "v(outp)", "v(outn)") / differential(buffer, "v(xdut.dp)", "v(xdut.dn)")
    same_sweep(frequency, pair=pair, buffer=buffer)

    # the supply is swept from further down, where its low resonance lies
    supply = read(folder / "supply.raw")
    blocks["supply_frequency"] = np.real(supply.vector("frequency"))
    blocks["supply"] = differential(supply, "v(outp)", "v(outn)")
    blocks["common"] = (supply.vector("v(outp)") + supply.vector("v(outn)")) / 2

    noise = read(folder / "noise.raw")
    blocks["noise_frequency"] = np.real(noise.vector("frequency"))
    blocks["noise_density"] = np.real(noise.vector("inoise_spectrum"))
    return blocks


def same_sweep(frequency, **plots):
    for name, plot in plots.items():
        other = np.real(plot.vector("frequency"))
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise BenchError(f"{name}.raw is not swept over the same frequencies as rgc.raw")


def mode_responses(folder, frequency):
    """The low range's RGC output, pair and whole transimpedance, and the closed-loop transimpedance with the loop on."""
    low = read(folder / "low_rgc.raw")
    current = low.vector("i(vsense)")
    responses = {
        "low_rgc": differential(low, "v(xdut.xcore.ro_s)", "v(xdut.xcore.ro_d)") / current,
        "low_whole": differential(low, "v(outp)", "v(outn)"),
    }
    pair = read(folder / "low_pair.raw")
    responses["low_pair"] = differential(pair, "v(xdut.dp)", "v(xdut.dn)") / differential(
        pair, "v(xdut.xcore.ro_s)", "v(xdut.xcore.ro_d)")
    same_sweep(frequency, low_rgc=low, low_pair=pair)
    loop = read(folder / "ocl.raw")
    responses["loop_frequency"] = np.real(loop.vector("frequency"))
    responses["loop"] = differential(loop, "v(outp)", "v(outn)")
    supply = read(folder / "ocl_supply.raw")
    responses["supply_ocl_frequency"] = np.real(supply.vector("frequency"))
    responses["supply_ocl"] = differential(supply, "v(outp)", "v(outn)")
    return responses


def model_transimpedance(frequency, parameters, photodiode):
    """The full range's fitted sections chained, with the photodiode sharing the photocurrent out of IN."""
    network = [parameters[name] for name in fit.INPUT_NAMES]
    impedance = fit.input_impedance(frequency, *network[:fit.INPUT_NETWORK])
    diode = 1 / (2j * np.pi * frequency * photodiode)
    into_core = -diode / (diode + impedance)
    return (into_core * fit.rgc_response(frequency, *network)
            * fit.pair_response(frequency, *[parameters[name] for name in fit.PAIR_NAMES])
            * fit.buffer_response(frequency, *[parameters[name] for name in fit.BUFFER_NAMES]))


def model_highpass(frequency, parameters, photodiode):
    """The model's closed-loop high-pass on what is added at its output with the loop on."""
    reference = parameters["rgc_transresistance"] * parameters["pair_gain"] * parameters["buffer_gain"]
    return fit.loop_highpass(frequency, model_transimpedance(frequency, parameters, photodiode), reference,
                             parameters["loop_unity_hz"], parameters["loop_sense_pole_hz"])


def fit_modes(blocks, modes, parameters):
    """The sections that each mode changes, fitted with the full range's others kept."""
    frequency = blocks["frequency"]
    network = [parameters[name] for name in fit.INPUT_NAMES]
    fitted = fit.fit_range(frequency, modes["low_rgc"], network, parameters["degeneration_pole_hz"])
    fitted.update(fit.fit_pair_low(frequency, modes["low_pair"], parameters["pair_pole_hz"],
                                   parameters["pair_high_pole_hz"]))
    fitted.update(fit.fit_loop(modes["loop_frequency"], modes["loop"]))

    # the loop's supply coupling sits inside the loop, so it is fitted through the model's own high-pass
    photodiode = photodiode_capacitance(frequency, blocks["photodiode"])
    highpass = model_highpass(modes["supply_ocl_frequency"], dict(parameters, **fitted), photodiode)
    fitted.update(fit.fit_supply_ocl(modes["supply_ocl_frequency"], modes["supply_ocl"], highpass))
    return fitted


def mode_figures(blocks, modes, low_frequency, low_model, loop_frequency, loop_model):
    """Bandwidth in the low range and high-pass corner with the loop on, of the model against the transistors."""
    _, low_hz, _ = fit.bandwidth(low_frequency, low_model)
    _, transistor_low_hz, _ = fit.bandwidth(blocks["frequency"], modes["low_whole"])
    corner_hz = fit.highpass_corner(loop_frequency, loop_model)
    transistor_corner_hz = fit.highpass_corner(modes["loop_frequency"], modes["loop"])
    return {
        "bw_low_error_pct": abs(low_hz - transistor_low_hz) / transistor_low_hz * 100,
        "bw_low_ghz": low_hz / 1e9,
        "transistor_bw_low_ghz": transistor_low_hz / 1e9,
        "hp_corner_error_pct": abs(corner_hz - transistor_corner_hz) / transistor_corner_hz * 100,
        "hp_corner_khz": corner_hz / 1e3,
        "transistor_hp_corner_khz": transistor_corner_hz / 1e3,
    }


def photodiode_capacitance(frequency, admittance):
    """The photodiode's capacitance, read back from the current that bypasses the core below 1 GHz."""
    band = frequency <= 1e9
    capacitance = float(np.median(admittance[band].real))
    if not capacitance > 0 or np.ptp(admittance[band].real) > 0.01 * capacitance:
        raise BenchError("the current that bypasses the core is not that of a fixed photodiode capacitance")
    return capacitance


def fit_all(blocks, operating, vdd):
    parameters = {"input_voltage": operating["input_voltage"], "common_mode": operating["common_mode"],
                  "supply_nominal": vdd}
    frequency = blocks["frequency"]
    parameters.update(fit.fit_input(frequency, blocks["impedance"], blocks["rgc"]))
    parameters.update(fit.fit_pair(frequency, blocks["pair"]))
    parameters.update(fit.fit_buffer(frequency, blocks["buffer"]))
    parameters.update(fit.fit_supply(blocks["supply_frequency"], blocks["supply"]))

    # the output common mode follows the supply with the gain at the low end of the sweep
    parameters["common_mode_supply_gain"] = float(blocks["common"][0].real)

    capacitance = photodiode_capacitance(frequency, blocks["photodiode"]) + parameters["input_capacitance"]
    parameters.update(fit.fit_noise(blocks["noise_frequency"], blocks["noise_density"], capacitance))
    return parameters


def model_card(parameters, source=SOURCE):
    """The card for the fitted values, which must set every parameter of the model and no other."""
    fitted = {name: value for name, value in parameters.items() if not name.endswith("_fit_error_db")}
    declared = model_parameters(source)
    unknown = [name for name in fitted if name not in declared]
    if unknown:
        raise BenchError(f"the card sets {', '.join(unknown)}, which {Path(source).name} does not declare")
    missing = [name for name in declared if name not in fitted]
    if missing:
        raise BenchError(f"the card leaves {', '.join(missing)} at {Path(source).name}'s default")
    lines = [".model patra_fitted patra"] + [f"+ {name}={fitted[name]:.6e}" for name in declared]
    return "\n".join(lines) + "\n"


def supply_error_db(transistor_frequency, transistor, model_frequency, model):
    """Worst error of the model's differential supply gain against the transistors' over the supply's band."""
    if transistor_frequency.shape != model_frequency.shape or not np.allclose(transistor_frequency, model_frequency):
        raise BenchError("the model's supply gain is not swept over the same frequencies as the transistors'")
    return fit.section_error_db("supply", model_frequency, np.abs(model), np.abs(transistor))


def check_supply(name, error_db, mode=""):
    """Fails when the simulated model's supply gain is further off the transistors' than the supply's bound."""
    bound = fit.BOUNDS["supply"][0]
    if not error_db <= bound:
        raise BenchError(f"{name}: the simulated model{mode} is {error_db:.2f} dB off the transistors' supply gain, "
                         f"over its bound of {bound:g} dB")


def figures(transistor_frequency, transistor, model_frequency, model, in_rms_ua, model_in_rms_ua, zero_hz):
    """Figures of the model against the transistor circuit, from both transimpedances and both noise totals."""
    zt_dbohm, bw_hz, peaking_db = fit.bandwidth(model_frequency, model)
    _, transistor_bw_hz, transistor_peaking_db = fit.bandwidth(transistor_frequency, transistor)
    if not in_rms_ua > 0:
        raise BenchError(f"the transistor circuit's input noise is {in_rms_ua} uA, not a positive figure")
    return {
        "bw_error_pct": abs(bw_hz - transistor_bw_hz) / transistor_bw_hz * 100,
        "bw_ghz": bw_hz / 1e9,
        "zero_ghz": zero_hz / 1e9,
        "zt_dbohm": zt_dbohm,
        "peaking_db": peaking_db,
        "transistor_bw_ghz": transistor_bw_hz / 1e9,
        "transistor_peaking_db": transistor_peaking_db,
        "in_rms_ua": in_rms_ua,
        "model_in_rms_ua": model_in_rms_ua,
        "noise_error_pct": abs(model_in_rms_ua - in_rms_ua) / in_rms_ua * 100,
    }


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        prepare(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])

        operating = simulate(folder, "blocks.sp")
        operating.update(simulate(folder, "blocks_low.sp"))
        operating.update(simulate(folder, "blocks_ocl.sp"))
        for name in ["input_voltage", "common_mode", "in_rms_ua", "low_in_rms_ua", "ocl_in_rms_ua"]:
            if name not in operating:
                raise BenchError(f"the block decks printed no {name}")
        blocks = block_responses(folder)
        modes = mode_responses(folder, blocks["frequency"])
        parameters = fit_all(blocks, operating, env["SIGNOFF_VDD"])
        parameters.update(fit_modes(blocks, modes, parameters))
        record = {"corner": env["SIGNOFF_CORNER"], "parameters": parameters}
        (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
        fit.judge(parameters)
        (folder / "patra_fitted.inc").write_text(model_card(parameters))

        behaviour = simulate(folder, "behaviour.sp")
        if "model_in_rms_ua" not in behaviour:
            raise BenchError("behaviour.sp printed no model_in_rms_ua")
        model = read(folder / "behaviour.raw")
        results = figures(blocks["frequency"], blocks["whole"], np.real(model.vector("frequency")),
                          differential(model, "v(outp)", "v(outn)"), operating["in_rms_ua"],
                          behaviour["model_in_rms_ua"], parameters["degeneration_zero_hz"])

        # the simulated model, not only its fitted equations, must follow the transistors' supply gain
        supply = read(folder / "behaviour_supply.raw")
        results["supply_error_db"] = supply_error_db(blocks["supply_frequency"], blocks["supply"],
                                                     np.real(supply.vector("frequency")),
                                                     differential(supply, "v(outp)", "v(outn)"))
        check_supply("supply", results["supply_error_db"])

        simulate(folder, "behaviour_modes.sp")
        low = read(folder / "behaviour_low.raw")
        loop = read(folder / "behaviour_ocl.raw")
        results.update(mode_figures(blocks, modes, np.real(low.vector("frequency")),
                                    differential(low, "v(low_outp)", "v(low_outn)"),
                                    np.real(loop.vector("frequency")), differential(loop, "v(ocl_outp)", "v(ocl_outn)")))
        supply = read(folder / "behaviour_ocl_supply.raw")
        results["supply_ocl_error_db"] = supply_error_db(modes["supply_ocl_frequency"], modes["supply_ocl"],
                                                         np.real(supply.vector("frequency")),
                                                         differential(supply, "v(ocl_outp)", "v(ocl_outn)"))
        check_supply("supply_ocl", results["supply_ocl_error_db"], " with the loop on")
        results["low_in_rms_ua"] = operating["low_in_rms_ua"]
        results["ocl_in_rms_ua"] = operating["ocl_in_rms_ua"]
    except (BenchError, RawError, fit.FitError, ngspice.RunError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    record["figures"] = results
    (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    for name, value in parameters.items():
        print(f"{name}: {value:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
