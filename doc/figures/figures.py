"""Generates the committed PNGs in doc/figures from the bench runs that `make plots` leaves in build/plots.

`figures.py supply [RAW]` is the post of the supply comparison bench and prints its figures.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import eye, prbs  # noqa: E402
from measure.psrr import largest_gain  # noqa: E402
from measure.raw import MeasureError, RawError, read, run_post  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLORS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
EYE_CORNERS = ("tt", "fast_cold")
STARTUP_CORNER = "slow_cold"
SUPPLY_CORNER = "tt"
OCL_CORNERS = ("tt", "slow_hot", "fast_cold")
# slow_hot has the narrowest band in both ranges
RANGE_CORNERS = ("tt", "slow_hot")

REFERENCE = 10e6
SPOT = 100e6
BAND = (1e6, 1e9)

# 800 x 500 pixels
SIZE = (8, 5)
DPI = 100


class RunError(Exception):
    """A bench run that is missing or was not made on the extracted core."""


# supply comparison

def value_at(frequency, values, at, path="sweep"):
    """Values interpolated at one frequency on a log axis."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency sweep is not ascending")
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(
            f"{path}: the sweep spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz and does not reach {at:.4g} Hz"
        )
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def decibels(values, name, path="sweep"):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"{path}: {name} is zero at some frequency, so its gain in dB is not finite")
    return 20 * np.log10(magnitude)


def supply_curves(path):
    """Supply gains at the output and referred to the input, in dB, from a supply comparison run.

    Each supply gain is divided by its circuit's own transimpedance at 10 MHz, which gives
    dB re 1 A/V, and ratio_db is PATRA's input-referred supply gain over the single RGC's.
    """
    plot = read(path)
    if not plot.is_complex:
        raise MeasureError(f"{path}: plot '{plot.name}' is real, the supply comparison needs an AC sweep")
    frequency = plot.vector("frequency").real
    supply = plot.vector("v(vdd)")
    if np.any(supply == 0):
        raise MeasureError(f"{path}: v(vdd) is zero at some frequency, so the supply gain is undefined")

    curves = {"frequency": frequency}
    curves["patra_supply_db"] = decibels((plot.vector("v(outp)") - plot.vector("v(outn)")) / supply, "v(outp, outn)", path)
    curves["single_supply_db"] = decibels(plot.vector("v(out_single)") / supply, "v(out_single)", path)
    curves["patra_zt_db"] = decibels(plot.vector("zt_outp") - plot.vector("zt_outn"), "zt_outp - zt_outn", path)
    curves["single_zt_db"] = decibels(plot.vector("zt_single"), "zt_single", path)

    for circuit in ("patra", "single"):
        reference = value_at(frequency, curves[f"{circuit}_zt_db"], REFERENCE, path)
        curves[f"{circuit}_referred_db"] = curves[f"{circuit}_supply_db"] - reference
    curves["ratio_db"] = curves["patra_referred_db"] - curves["single_referred_db"]
    return curves


def supply_figures(curves, path="sweep"):
    frequency = curves["frequency"]
    return {
        "zt_patra_dbohm": value_at(frequency, curves["patra_zt_db"], REFERENCE, path),
        "zt_single_dbohm": value_at(frequency, curves["single_zt_db"], REFERENCE, path),
        "ratio_100meg_db": value_at(frequency, curves["ratio_db"], SPOT, path),
        "ratio_worst_db": largest_gain(frequency, curves["ratio_db"], BAND, path),
    }


def compare_supply(path):
    return supply_figures(supply_curves(path), path)


# runs

class Run:
    """One signoff sim run of a bench at a corner, as the Makefile leaves it."""

    def __init__(self, runs, bench, corner):
        self.bench = bench
        self.corner = corner
        self.folder = Path(runs) / bench / corner / "spec" / bench / corner
        log = Path(runs) / bench / f"{corner}.log"
        if not self.folder.is_dir():
            raise RunError(f"{self.folder}: no run folder of bench {bench} at {corner}")
        try:
            self.command = log.read_text().splitlines()[0]
        except (OSError, IndexError):
            raise RunError(f"{log}: no log, or an empty one, for bench {bench} at {corner}") from None
        if not self.command.startswith("signoff sim "):
            raise RunError(f"{log}: the first line is not the signoff sim command of the run")

        # the figures claim the extracted core, so the run's own cells must hold it
        cells = self.folder / "cells.spice"
        if not cells.is_file() or "* patra_core, extracted" not in cells.read_text():
            raise RunError(f"{cells}: the run did not simulate the extracted patra_core")

    def raw(self, name):
        return self.folder / name


def corner_runs(runs, bench, corners=CORNERS):
    return [Run(runs, bench, corner) for corner in corners]


# drawing

def new_figure(pyplot, columns=1, rows=1, **options):
    figure, axes = pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def footnote(figure, runs):
    corners = ", ".join(run.corner for run in runs)
    benches = sorted({run.bench for run in runs})
    text = f"bench {', '.join(benches)} at {corners}, extracted core, other cells as schematics (signoff sim)"
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def save(figure, pyplot, path):
    from PIL import Image

    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    pyplot.close(figure)

    # a palette of 64 colours keeps the antialiased eye traces well under 80 kB
    image.quantize(colors=64).save(path, optimize=True)


def draw_transimpedance(pyplot, runs, path):
    figure, axes = new_figure(pyplot)
    for run in runs:
        plot = read(run.raw("ac.raw"))
        frequency = plot.vector("frequency").real
        zt = decibels(plot.vector("v(outp)") - plot.vector("v(outn)"), "v(outp, outn)", plot.path)
        axes.semilogx(frequency, zt, color=COLORS[run.corner], label=run.corner)
    axes.set_xlim(1e6, 20e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.set_title("Differential transimpedance, OUTP - OUTN per photocurrent")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    footnote(figure, runs)
    save(figure, pyplot, path)


def draw_ranges(pyplot, full, low, path):
    figure, axes = new_figure(pyplot)
    for runs, name, colour in ((full, "full range", "black"), (low, "low range (BWLO high)", "tab:blue")):
        for run, style in zip(runs, ("-", "--")):
            plot = read(run.raw("ac.raw"))
            frequency = plot.vector("frequency").real
            zt = decibels(plot.vector("v(outp)") - plot.vector("v(outn)"), "v(outp, outn)", plot.path)
            axes.semilogx(frequency, zt, style, color=colour, label=f"{name}, {run.corner}")
    axes.axvspan(0.45e9, 0.8e9, color="tab:blue", alpha=0.08, label="low range's -3 dB window")
    axes.set_xlim(1e6, 20e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.set_title("Differential transimpedance in both ranges")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    footnote(figure, full + low)
    save(figure, pyplot, path)


def crossing_phase(time, differential):
    """Mean phase of the threshold crossings within the unit interval, 0 to 1."""
    level = differential - 0.5 * (differential.max() + differential.min())
    index = np.flatnonzero(np.sign(level[:-1]) * np.sign(level[1:]) < 0)
    if index.size == 0:
        raise MeasureError("the differential output never crosses its mid level after settling")
    crossings = time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])
    angle = 2 * np.pi * crossings / prbs.UNIT_INTERVAL
    return float(np.angle(np.exp(1j * angle).mean()) / (2 * np.pi) % 1)


def draw_eye(pyplot, run, path):
    from matplotlib.collections import LineCollection

    raw = run.raw("eye.raw")
    opening = eye.measure(raw)["eye_mv"]
    plot = read(raw)
    time = plot.vector("time")
    differential = 1e3 * (plot.vector("v(outp)") - plot.vector("v(outn)"))
    settled = eye.settled(time, plot.path)
    time, differential = time[settled], differential[settled]

    # crossings at 0.5 and 1.5 UI, so one whole eye sits in the middle
    window = 2 * prbs.UNIT_INTERVAL
    shift = (crossing_phase(time, differential) - 0.5) * prbs.UNIT_INTERVAL
    folded = (time - shift) % window
    breaks = np.flatnonzero(np.diff(folded) < 0) + 1
    traces = []
    for start, stop in zip(np.r_[0, breaks], np.r_[breaks, len(time)]):
        x = folded[start:stop]
        y = differential[start:stop]
        if stop < len(time):
            x = np.append(x, folded[stop] + window)
            y = np.append(y, differential[stop])
        traces.append(np.column_stack([1e12 * x, y]))

    figure, axes = new_figure(pyplot)
    axes.add_collection(LineCollection(traces, colors=COLORS[run.corner], linewidths=0.5, alpha=0.4))
    axes.set_xlim(0, 1e12 * window)
    margin = 0.1 * np.ptp(differential)
    axes.set_ylim(differential.min() - margin, differential.max() + margin)
    axes.set_xlabel("Time within two unit intervals (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"Eye at {run.corner}, PRBS7 at 1.25 Gb/s, vertical opening {opening:.1f} mV (measure/eye.py)")
    axes.grid(True, alpha=0.3)
    footnote(figure, [run])
    save(figure, pyplot, path)


def draw_supply(pyplot, run, path):
    raw = run.raw("supply_compare.raw")
    curves = supply_curves(raw)
    figures = supply_figures(curves, raw)
    frequency = curves["frequency"]

    figure, (output, referred) = new_figure(pyplot, columns=2)
    output.semilogx(frequency, curves["patra_supply_db"], color="black", label="PATRA, OUTP - OUTN")
    output.semilogx(frequency, curves["single_supply_db"], color="tab:red", label="single RGC")
    output.set_ylabel("Gain from VDD (dB)")
    output.set_title("At the output", fontsize=10)

    label = "PATRA over single RGC\n{:.1f} dB at 100 MHz\n{:.1f} dB worst from 1 MHz to 1 GHz".format(
        figures["ratio_100meg_db"], figures["ratio_worst_db"]
    )
    referred.semilogx(frequency, curves["patra_referred_db"], color="black", label="PATRA")
    referred.semilogx(frequency, curves["single_referred_db"], color="tab:red", label="single RGC")
    referred.set_ylabel("Gain from VDD over Zt at 10 MHz (dB re 1 A/V)")
    referred.set_title("Referred to the input", fontsize=10)
    referred.text(0.03, 0.72, label, transform=referred.transAxes, fontsize=8, va="top")

    for panel in (output, referred):
        panel.set_xlim(1e6, 10e9)
        panel.set_xlabel("Frequency (Hz)")
        panel.grid(True, which="both", alpha=0.3)
        panel.legend(loc="lower right", fontsize=8)
    figure.suptitle("Supply gain of PATRA against a single RGC of the same devices")
    footnote(figure, [run])
    save(figure, pyplot, path)
    return figures


def draw_noise(pyplot, runs, path):
    figure, axes = new_figure(pyplot)
    for run in runs:
        plot = read(run.raw("noise.raw"))
        if plot.is_complex:
            raise MeasureError(f"{plot.path}: plot '{plot.name}' is complex, the noise spectra are real")
        frequency = plot.vector("frequency")
        density = 1e12 * plot.vector("inoise_spectrum")
        axes.semilogx(frequency, density, color=COLORS[run.corner], label=run.corner)
    axes.set_xlim(1e6, 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise current density (pA/sqrt(Hz))")
    axes.set_title("Input-referred noise current density, photodiode at IN")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    footnote(figure, runs)
    save(figure, pyplot, path)


def draw_startup(pyplot, run, path):
    figure, axes = new_figure(pyplot, columns=2, rows=2, sharex="col")
    ramps = (("fast", "10 ns ramp", 1e9, "ns"), ("slow", "10 us ramp", 1e6, "us"))
    for column, (name, title, scale, unit) in enumerate(ramps):
        plot = read(run.raw(f"startup_{name}.raw"))
        time = scale * plot.vector("time")
        voltages, current = axes[0, column], axes[1, column]
        voltages.plot(time, plot.vector("v(vdd)"), color="black", label="VDD")
        voltages.plot(time, plot.vector("v(xdut.vbn)"), color="tab:blue", label="VBN")
        current.plot(time, 1e6 * plot.vector("i(iref)"), color="tab:red", label="reference current")
        voltages.set_title(title, fontsize=10)
        voltages.set_ylabel("Voltage (V)")
        current.set_ylabel("Current (uA)")
        current.set_xlabel(f"Time ({unit})")
        for panel in (voltages, current):
            panel.set_xlim(0, time[-1])
            panel.grid(True, alpha=0.3)
            panel.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Start-up from a dead supply at {run.corner}")
    footnote(figure, [run])
    save(figure, pyplot, path)


def draw_ocl_step(pyplot, runs, path):
    figure, axes = new_figure(pyplot)
    for run in runs:
        plot = read(run.raw("ocl_step.raw"))
        time = 1e6 * plot.vector("time")
        differential = 1e3 * (plot.vector("v(outp)") - plot.vector("v(outn)"))
        axes.plot(time, differential, color=COLORS[run.corner], label=run.corner)
    axes.axhspan(-5, 5, color="tab:green", alpha=0.15, label="within 5 mV")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title("Offset loop: OCEN rises at 1 us, mean photocurrent steps from 0 to 100 uA at 13 us", fontsize=10)
    axes.set_xlim(0, time[-1])
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    footnote(figure, runs)
    save(figure, pyplot, path)


def draw_all(runs, out):
    os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # every run is checked before the first PNG is rewritten
    made = {
        "zt_corners.png": corner_runs(runs, "ac"),
        **{f"eye_{corner}.png": [Run(runs, "eye", corner)] for corner in EYE_CORNERS},
        "supply_gain.png": [Run(runs, "supply_compare", SUPPLY_CORNER)],
        "noise_density.png": corner_runs(runs, "noise"),
        "startup.png": [Run(runs, "startup", STARTUP_CORNER)],
        "ocl_step.png": corner_runs(runs, "ocl_step", OCL_CORNERS),
        "zt_ranges.png": corner_runs(runs, "ac", RANGE_CORNERS) + corner_runs(runs, "low_ac", RANGE_CORNERS),
    }
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    draw_transimpedance(pyplot, made["zt_corners.png"], out / "zt_corners.png")
    for corner in EYE_CORNERS:
        draw_eye(pyplot, made[f"eye_{corner}.png"][0], out / f"eye_{corner}.png")
    figures = draw_supply(pyplot, made["supply_gain.png"][0], out / "supply_gain.png")
    draw_noise(pyplot, made["noise_density.png"], out / "noise_density.png")
    draw_startup(pyplot, made["startup.png"][0], out / "startup.png")
    draw_ocl_step(pyplot, made["ocl_step.png"], out / "ocl_step.png")
    ranges = made["zt_ranges.png"]
    draw_ranges(pyplot, ranges[:len(RANGE_CORNERS)], ranges[len(RANGE_CORNERS):], out / "zt_ranges.png")

    lines = [f"Generated by doc/figures/figures.py from runs at commit {commit()}.", ""]
    for name, used in made.items():
        lines.append(name)
        lines += [f"  {run.command}" for run in used]
    (out / "runs.txt").write_text("\n".join(lines) + "\n")
    return figures


def commit():
    """The checked-out commit, marked when the tree differs from it."""
    import subprocess

    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RunError(f"git describe failed, so the runs can't be tied to a commit: {result.stderr.strip()}")
    return result.stdout.strip()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["supply"]:
        description = "Supply gain of PATRA against a single RGC, each referred to its input."
        return run_post(compare_supply, "supply_compare.raw", description, argv[1:])

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/plots/runs", help="folder of the bench runs")
    parser.add_argument("--out", default="doc/figures", help="folder of the PNGs and runs.txt")
    args = parser.parse_args(argv)
    try:
        figures = draw_all(args.runs, args.out)
    except (RawError, MeasureError, RunError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
