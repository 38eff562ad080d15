"""Long PRBS7 records on the behavioural model, with the input noise sized from .noise, quiet and with the eye's ripple."""

import argparse
import json
import math
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from measure import prbs
from measure.raw import MeasureError, RawError, read
from model import long_eye, ngspice
from model.ngspice import OSDI, ROOT, SPICEINIT, STDCELLS, RunError

LIMITS = ROOT / "signoff" / "patra.limits.toml"
LOGIC = ROOT / "benches" / "logic.sp"
RAIL = ROOT / "benches" / "supply.sp"

NOISE_BAND = (1e6, 1e9)
NOISE_STEP = prbs.UNIT_INTERVAL / 32
OUTPUT_STEP = prbs.UNIT_INTERVAL / 32
SEED = 1
NOISE_TOLERANCE = 0.05
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
NOISE_NOTE = "estimate from .noise: a white current with the transistor circuit's in_rms_ua over 1 MHz to 1 GHz"

# a 2,000-period record takes about 8 CPU minutes, so the limit is generous
RECORD_TIMEOUT = 4 * 3600


@dataclass(frozen=True)
class Record:
    """What sets a kind of record apart: the mode on the instance, the stimulus, the slicer and the noise figure."""

    name: str
    instance: str
    unit_interval: float
    low: float
    high: float
    zero_threshold: bool
    noise_figure: str
    start_at_mean: bool = False

    @property
    def start(self):
        # the operating point sits at the pattern's mean, so the loop starts settled
        return (self.low + self.high) / 2 if self.start_at_mean else None


RECORDS = {
    "full": Record("full", "", prbs.UNIT_INTERVAL, prbs.LOW, prbs.HIGH, False, "in_rms_ua"),
    "low": Record("low", "bwlo=1", prbs.HALF_UNIT_INTERVAL, prbs.HALF_LOW, prbs.HALF_HIGH, False, "low_in_rms_ua"),
    "ocl": Record("ocl", "ocen=1", prbs.UNIT_INTERVAL, 80e-6, 120e-6, True, "ocl_in_rms_ua", start_at_mean=True),
}

# ripple of the eye bench's logic: clock periods simulated, the one repeated, and its grid
RIPPLE_PERIODS = 4
RIPPLE_SIMULATION_STEP = 10e-12
RIPPLE_STEP = prbs.UNIT_INTERVAL / 32
RIPPLE_DELAY = RIPPLE_STEP / 4
RIPPLE_REPEAT_TOLERANCE = 0.02

DECK = """PATRA long PRBS7 record on the behavioural model, corner {corner}{title}
.include {card}
.include {photodiode}
.include {loads}
.include stimulus.inc

{supply}
xphotodiode in 0 photodiode
ndut in outp outn vdd 0 patra_fitted {instance}
xloads outp outn 0 loads

* input-referred noise of the transistor circuit
{noise}

.options method=gear reltol=1e-4 interp

.control
pre_osdi {osdi}
set num_threads=1
setseed {seed}
save v(outp) v(outn)
tran {output_step:.6e} {stop:.6e} 0 {output_step:.6e}
write {name}.raw v(outp) v(outn)
.endc
.end
"""

RIPPLE_DECK = """PATRA eye bench's logic alone on the shared rail, corner {corner}
.include {header}
.include {stdcells}
.include {rail}
.include {logic}

vsupply source 0 {{vdd}}
xsupply source vdd 0 supply
xlogic vdd 0 logic

.control
set num_threads=1
save v(vdd)
tran {step:.6e} {stop:.6e} 0 {step:.6e}
write ripple.raw v(vdd)
.endc
.end
"""


class FlowError(Exception):
    """A long record that can't be made or reported."""


def noise_density(in_rms, band=NOISE_BAND):
    """One-sided density of a white current carrying in_rms over the band, in A/sqrt(Hz)."""
    return in_rms / math.sqrt(band[1] - band[0])


def noise_sigma(density, step=NOISE_STEP):
    """Standard deviation of trrandom's held values that gives the density at low frequency.

    A value held for step has the one-sided density 2 sigma^2 step sinc^2(f step), so the
    density falls by 0.2 % at 1 GHz with the 25 ps step.
    """
    return density / math.sqrt(2 * step)


def noise_source(sigma, node="in", step=NOISE_STEP):
    """trrandom held for one step, driving a 1 S transconductance from node to ground."""
    # ngspice 45's current source never starts a delayed trrandom and steps it only on exact
    # breakpoints, so the voltage source, which steps on any time past its breakpoint, is used.
    # The half-step delay keeps its breakpoints clear of the PWL's, because over a long run the
    # two drift apart by rounding and a near coincidence stops ngspice with a timestep too small.
    return (
        f"vnoise noise 0 trrandom(2 {step:.6e} {step / 2:.6e} {sigma:.6e} 0)\n"
        f"gnoise {node} 0 noise 0 1"
    )


NOISE_CHECK = """trrandom input noise alone into 1 ohm
{noise}
rload current 0 1
.options interp
.control
set num_threads=1
setseed {seed}
save v(current)
tran {step:.6e} {stop:.6e} 0 {step:.6e}
write noise_check.raw v(current)
.endc
.end
"""


def band_density(time, current, band=NOISE_BAND):
    """Root of the mean one-sided density over the band, from Welch periodograms of 1 us."""
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6):
        raise MeasureError("the noise record is not on an even time grid")
    if time[-1] < 4 / band[0]:
        raise MeasureError(f"the noise record is {time[-1] * 1e6:.3f} us long, too short for a density from {band[0]:.3g} Hz")
    frequency, density = signal.welch(current, fs=1 / step, nperseg=int(round(1 / (band[0] * step))))
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sqrt(density[inside].mean()))


def check_noise(folder, sigma, target, seed=SEED, stop=8e-6):
    """Density of the deck's own noise source, run alone, over its target."""
    folder = Path(folder)
    text = NOISE_CHECK.format(noise=noise_source(sigma, node="current"), seed=seed, step=NOISE_STEP / 4, stop=stop)
    (folder / "noise_check.sp").write_text(text)
    simulate(folder / "noise_check.sp", "noise_check")
    plot = read(folder / "noise_check.raw")
    return band_density(plot.vector("time"), plot.vector("v(current)")) / target


def period_pwl(record=RECORDS["full"]):
    """Points of the settling bits and one PRBS7 period, and the time from which ngspice repeats them."""
    settling = long_eye.settle_bits(record.unit_interval)
    bits = prbs.prbs7(settling + prbs.PERIOD_BITS)
    times, values = prbs.pwl_points(bits, low=record.low, high=record.high, start=record.start,
                                    unit_interval=record.unit_interval)

    # the repeat must start on a point, so one is added where no edge starts
    repeat = settling * record.unit_interval
    if not np.isclose(times, repeat, rtol=0, atol=1e-15).any():
        position = np.searchsorted(times, repeat)
        times = np.insert(times, position, repeat)
        values = np.insert(values, position, values[position - 1])
    return times, values, repeat


def repeated(times, values, repeat, instants):
    """Current of the repeated PWL at the instants, as ngspice plays it."""
    length = times[-1] - repeat
    folded = np.where(instants > times[-1], repeat + np.mod(instants - repeat, length), instants)
    return np.interp(folded, times, values)


def write_stimulus(path, record=RECORDS["full"]):
    # ngspice 45 takes r= on a voltage source only, so the PWL drives a 1 S transconductance
    times, values, repeat = period_pwl(record)
    with open(path, "w") as out:
        out.write("vstimulus stimulus 0 pwl(\n")
        for time, value in zip(times, values):
            out.write(f"+ {time:.6e} {value:.6e}\n")
        out.write(f"+ ) r={repeat:.6e}\n")
        out.write("giph in 0 stimulus 0 1\n")


def corner_supply(corner, limits=LIMITS):
    with open(limits, "rb") as source:
        corners = {entry["name"]: entry for entry in tomllib.load(source).get("corner", [])}
    if corner not in corners:
        raise FlowError(f"{limits}: no corner {corner}")
    return float(corners[corner]["vdd"])


def read_fit(folder, corner, noise_figure="in_rms_ua"):
    """The model card and the input-referred noise of the record's mode that the model bench left for the corner."""
    folder = Path(folder)
    card = folder / "patra_fitted.inc"
    summary = folder / "fit.json"
    for path in (card, summary):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"{path}: missing or empty, so the corner has no fitted model")
    if not re.search(r"^\s*\.model\s+patra_fitted\s+patra\b", card.read_text(), re.IGNORECASE | re.MULTILINE):
        raise FlowError(f"{card}: holds no '.model patra_fitted patra' card")
    try:
        fit = json.loads(summary.read_text())
        fitted_corner = fit["corner"]
        in_rms = float(fit["figures"][noise_figure]) * 1e-6
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{summary}: no corner or figures.{noise_figure} can be read ({error})") from None
    if fitted_corner != corner:
        raise FlowError(f"{summary}: fitted at corner {fitted_corner}, not {corner}")
    if not math.isfinite(in_rms) or in_rms <= 0:
        raise FlowError(f"{summary}: {noise_figure} is {in_rms * 1e6}, not a positive noise")
    return card.resolve(), in_rms


def clock_period(logic=LOGIC):
    """Period of the eye bench's logic clock, the last field of its pulse source."""
    match = re.search(r"^\s*vclock\s.*\bpulse\s*\(([^)]*)\)", Path(logic).read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise FlowError(f"{logic}: no pulse source vclock")
    fields = match.group(1).split()
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        period = float(fields[-1][:-1]) * scale[fields[-1][-1].lower()] if fields[-1][-1].isalpha() else float(fields[-1])
    except (KeyError, ValueError, IndexError):
        raise FlowError(f"{logic}: can't read the clock period from pulse({match.group(1)})") from None
    if len(fields) != 7 or not period > 0:
        raise FlowError(f"{logic}: pulse({match.group(1)}) has no positive period in its seventh field")
    return period


def write_ripple_deck(folder, corner, header):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, STDCELLS, RAIL, LOGIC):
        if not Path(path).is_file():
            raise FlowError(f"{path}: missing, so the eye's ripple can't be simulated")
    text = RIPPLE_DECK.format(corner=corner, header=Path(header).resolve(), stdcells=STDCELLS, rail=RAIL, logic=LOGIC,
                              step=RIPPLE_SIMULATION_STEP, stop=RIPPLE_PERIODS * clock_period())
    (folder / "ripple.sp").write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    return folder / "ripple.sp"


def ripple_period(time, rail, period, periods=RIPPLE_PERIODS, step=RIPPLE_STEP, delay=RIPPLE_DELAY):
    """One clock period of the rail on an even grid, from delay into the last period but one.

    The grid is played from delay onwards, so its points fall a quarter step from the noise's and the
    photocurrent's breakpoints. A near coincidence, as the repeated sources drift apart by rounding over a
    long run, stops ngspice with a timestep too small. The period is checked against the one before it.
    """
    if time[-1] < periods * period * (1 - 1e-9):
        raise MeasureError(f"the ripple run ends at {time[-1] * 1e9:.3f} ns, before {periods} clock periods")
    grid = np.arange(int(round(period / step)) + 1) * step
    start = (periods - 2) * period + delay
    values = np.interp(start + grid, time, rail)
    before = np.interp(start - period + grid, time, rail)
    swing = np.ptp(values)
    if not swing > 0:
        raise MeasureError("the rail does not move over the last clock period")
    difference = np.max(np.abs(values - before))
    if difference > RIPPLE_REPEAT_TOLERANCE * swing:
        raise MeasureError(
            f"the rail's last clock period differs from the one before by {difference * 1e3:.2f} mV, "
            f"more than {RIPPLE_REPEAT_TOLERANCE:.0%} of its {swing * 1e3:.2f} mV swing, so it has not settled"
        )
    return grid, values


def write_ripple_source(path, grid, rail, delay=RIPPLE_DELAY):
    with open(path, "w") as out:
        out.write("vsupply vdd 0 pwl(\n")
        for time, value in zip(grid, rail):
            out.write(f"+ {time:.6e} {value:.6e}\n")
        out.write(f"+ ) r=0 td={delay:.6e}\n")


def eye_ripple(folder, corner, header):
    """One clock period of the eye bench's rail, simulated with the logic alone, its swing and the CPU time."""
    deck = write_ripple_deck(folder, corner, header)
    cpu = simulate(deck, "ripple")
    plot = read(deck.parent / "ripple.raw")
    grid, rail = ripple_period(plot.vector("time"), plot.vector("v(vdd)"), clock_period())
    write_ripple_source(deck.parent / "ripple.inc", grid, rail)
    return deck.parent / "ripple.inc", float(np.ptp(rail)), cpu


def write_deck(folder, corner, card, vdd, in_rms, periods, seed=SEED, ripple=None, osdi=OSDI, name="long_prbs",
               record=RECORDS["full"]):
    """The record's deck: the model in the record's mode on a quiet supply of vdd, or on the rail of the ripple source."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_stimulus(folder / "stimulus.inc", record)
    mode = {"low": ", low range", "ocl": ", offset loop on"}.get(record.name, "")
    text = DECK.format(
        corner=corner,
        title=mode + ("" if ripple is None else ", with the eye bench's supply ripple"),
        instance=record.instance,
        card=card,
        photodiode=ROOT / "benches" / "photodiode.sp",
        loads=ROOT / "benches" / "loads.sp",
        supply=f"vsupply vdd 0 {vdd}" if ripple is None else f".include {Path(ripple).resolve()}",
        noise=noise_source(noise_sigma(noise_density(in_rms))),
        osdi=osdi,
        seed=seed,
        output_step=OUTPUT_STEP,
        stop=long_eye.record_end(periods, record.unit_interval),
        name=name,
    )
    (folder / f"{name}.sp").write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    return folder / f"{name}.sp"


def simulate(deck, name="long_prbs"):
    """Run ngspice on the deck in its own folder and return the CPU time it took, in seconds."""
    deck = Path(deck)
    raw = deck.parent / f"{name}.raw"
    raw.unlink(missing_ok=True)
    try:
        _, cpu = ngspice.run(deck, timeout=RECORD_TIMEOUT)
    except RunError as error:
        raise FlowError(str(error)) from None
    if not raw.is_file():
        raise FlowError(f"{deck}: ngspice wrote no {raw.name}")
    return cpu


def noise_values(in_rms, seed, ratio):
    density = noise_density(in_rms)
    return [
        ("in_rms_ua", f"{in_rms * 1e6:.4g}"),
        ("noise_density_pa", f"{density * 1e12:.4g}"),
        ("noise_step_ps", f"{NOISE_STEP * 1e12:g}"),
        ("noise_sigma_ua", f"{noise_sigma(density) * 1e6:.4g}"),
        ("seed", seed),
        ("noise_check_ratio", f"{ratio:.4f}"),
    ]


def eye_values(figures, prefix=""):
    return [
        (f"{prefix}eye_mv", f"{figures['eye_mv']:.3f}"),
        (f"{prefix}phase_ui", f"{figures['phase_ui']:.4f}"),
        (f"{prefix}threshold_mv", f"{figures['threshold_mv']:.3f}"),
        (f"{prefix}mean_one_mv", f"{figures['mean_one_mv']:.3f}"),
        (f"{prefix}mean_zero_mv", f"{figures['mean_zero_mv']:.3f}"),
        (f"{prefix}sigma_one_mv", f"{figures['sigma_one_mv']:.4f}"),
        (f"{prefix}sigma_zero_mv", f"{figures['sigma_zero_mv']:.4f}"),
        (f"{prefix}q", f"{figures['q']:.3f}"),
        (f"{prefix}log10_ber", f"{figures['log10_ber']:.2f}"),
        (f"{prefix}ber", long_eye.format_ber(figures["log10_ber"])),
    ]


def report_lines(corner, periods, in_rms, vdd, seed, quiet, rippled, ripple_mv, cpu, ratio):
    values = [
        ("corner", corner),
        ("source", "behavioural model, quiet and with the eye bench's supply ripple"),
        ("noise", NOISE_NOTE),
        ("periods", periods),
        ("bits", quiet["bits"]),
        ("vdd_v", f"{vdd:.3f}"),
    ]
    values += noise_values(in_rms, seed, ratio)
    values += eye_values(quiet)
    values.append(("ripple_mv", f"{ripple_mv:.2f}"))
    values += eye_values(rippled, "ripple_")
    values.append(("cpu_s", f"{cpu:.1f}"))
    return [f"{name} = {value}" for name, value in values]


def mode_report_lines(corner, record, periods, in_rms, vdd, seed, figures, ripple_mv, cpu, ratio):
    """Report of a record in a mode, which runs with the eye bench's ripple alone."""
    values = [
        ("corner", corner),
        ("source", f"behavioural model, {MODE_TITLES[record.name]}, with the eye bench's supply ripple"),
        ("noise", NOISE_NOTE.replace("in_rms_ua", record.noise_figure)),
        ("record", record.name),
        ("bit_rate_gbps", f"{1e-9 / record.unit_interval:g}"),
        ("photocurrent_ua", f"{record.low * 1e6:g} to {record.high * 1e6:g}"),
        ("threshold", "zero" if record.zero_threshold else "best"),
        ("periods", periods),
        ("bits", figures["bits"]),
        ("vdd_v", f"{vdd:.3f}"),
    ]
    values += noise_values(in_rms, seed, ratio)
    values.append(("ripple_mv", f"{ripple_mv:.2f}"))
    values += eye_values(figures)
    values.append(("cpu_s", f"{cpu:.1f}"))
    return [f"{name} = {value}" for name, value in values]


MODE_TITLES = {"low": "low range (BWLO high), PRBS7 at 625 Mb/s from 10 to 30 uA, best threshold",
               "ocl": "offset loop on (OCEN high), PRBS7 at 1.25 Gb/s from 80 to 120 uA, zero threshold"}


def run(corner, fit, folder, periods, seed=SEED, record="full"):
    kind = RECORDS[record]
    card, in_rms = read_fit(fit, corner, kind.noise_figure)
    vdd = corner_supply(corner)
    if not OSDI.is_file():
        raise FlowError(f"{OSDI}: the model is not compiled")
    folder = Path(folder)
    density = noise_density(in_rms)

    # the source alone must give its density, because a trrandom that never steps is silent
    folder.mkdir(parents=True, exist_ok=True)
    ratio = check_noise(folder, noise_sigma(density), density, seed)
    if abs(ratio - 1) > NOISE_TOLERANCE:
        raise FlowError(
            f"{folder}: the noise source alone gives {ratio:.3f} times its density over the band, "
            f"more than {NOISE_TOLERANCE:.0%} off"
        )

    # the ripple comes from the logic at the corner of the fit, from the header that the model bench was given
    ripple, swing, cpu = eye_ripple(folder, corner, Path(fit) / "header.spice")

    runs = [("long_prbs", None), ("long_prbs_ripple", ripple)] if record == "full" else [(f"long_prbs_{record}", ripple)]
    records = {}
    for name, source in runs:
        deck = write_deck(folder, corner, card, vdd, in_rms, periods, seed, ripple=source, name=name, record=kind)
        cpu += simulate(deck, name)
        records[name] = long_eye.measure(folder / f"{name}.raw", periods, kind.zero_threshold, kind.unit_interval)
    if record == "full":
        lines = report_lines(corner, periods, in_rms, vdd, seed, records["long_prbs"], records["long_prbs_ripple"],
                             swing * 1e3, cpu, ratio)
    else:
        lines = mode_report_lines(corner, kind, periods, in_rms, vdd, seed, records[f"long_prbs_{record}"],
                                  swing * 1e3, cpu, ratio)
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return lines


SUMMARY_FIELDS = ["periods", "eye_mv", "q", "ber", "ripple_mv", "ripple_eye_mv", "ripple_q", "ripple_ber",
                  "noise_density_pa", "cpu_s"]
MODE_SUMMARY_FIELDS = ["periods", "eye_mv", "q", "ber", "ripple_mv", "noise_density_pa", "cpu_s"]


def read_report(path, fields=SUMMARY_FIELDS):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = value.strip()
    missing = [name for name in fields if name not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    for name in fields:
        try:
            number = float(values[name])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise FlowError(f"{path}: {name} = {values[name]} is not a number")
    return values


def table(root, corners, subfolder, fields):
    """One table over the corners; a corner without a report is listed as failed."""
    header = ["corner"] + fields
    rows = [header]
    failed = []
    for corner in corners:
        path = Path(root) / corner / subfolder / "report.txt"
        try:
            values = read_report(path, fields)
        except (OSError, FlowError) as error:
            failed.append(f"{corner}/{subfolder}" if subfolder else corner)
            rows.append([corner, "failed:", str(error)])
            continue
        rows.append([corner] + [values[name] for name in fields])
    widths = [max(len(row[index]) for row in rows if index < len(row)) for index in range(len(header))]
    lines = ["  ".join(cell.ljust(widths[index]) for index, cell in enumerate(row[: len(header)])).rstrip() for row in rows]
    return lines, failed


def summary(root, corners):
    """Tables of every corner's reports, the full range's first and each mode's after it."""
    lines, failed = table(root, corners, "", SUMMARY_FIELDS)
    lines = [f"noise: {NOISE_NOTE}", "", "full range, quiet and with the eye bench's supply ripple"] + lines
    for mode, title in MODE_TITLES.items():
        mode_lines, mode_failed = table(root, corners, mode, MODE_SUMMARY_FIELDS)
        lines += ["", f"{title}, with the eye bench's supply ripple"] + mode_lines
        failed += mode_failed
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("run", help="one corner's long record and its report")
    record.add_argument("--corner", required=True, choices=CORNERS)
    record.add_argument("--fit", required=True, help="run folder of the model bench at the corner")
    record.add_argument("--folder", required=True, help="folder for the deck, the raw file and report.txt")
    record.add_argument("--periods", type=int, required=True)
    record.add_argument("--seed", type=int, default=SEED)
    record.add_argument("--record", choices=sorted(RECORDS), default="full",
                        help="full range quiet and with ripple (default), low range, or offset loop on")
    tables = commands.add_parser("summary", help="tables of the corners' reports")
    tables.add_argument("--root", required=True)
    tables.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            lines = run(args.corner, args.fit, args.folder, args.periods, args.seed, args.record)
            print("\n".join(lines))
            return 0
        lines, failed = summary(args.root, CORNERS)
    except (FlowError, RawError, MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print(f"Error: no report at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
