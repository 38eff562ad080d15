import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEVICE = "@n.xdut.xbias.xm1.nsg13_lv_nmos[ids]"
PROBE = "i(v.xdut.xbias.vm1)"

# stand-in for PATRA: the booster gates and the reference current step away from
# their operating points when the ramp ends and decay back with known time constants
STUB = """.param vdd=1.2
.param gate_s_step={gate_s_step} gate_s_tau={gate_s_tau} gate_s_end={gate_s_end}
.param gate_d_step={gate_d_step} gate_d_tau={gate_d_tau} gate_d_end={gate_d_end}
.param iref_tau={iref_tau}

.subckt patra in outp outn ocen bwlo pd vdd vss
xcore vss core
xbias vbn vss bias
rload vdd vss 1k
.ends

.subckt core vss
vgate_s bg_s vss dc 0.4 exp({{gate_s_end}} {{0.4 + gate_s_step}} 0 1p {{ramp + 20n}} {{gate_s_tau}})
{dummy_gate}
.ends

.subckt bias vbn vss
vbn vbn vss dc 0.318
iref vss mid dc 20u exp(20u 24u 0 1p {{ramp + 20n}} {{iref_tau}})
vm1 mid vss 0
.ends

.subckt photodiode cathode anode
.ends

.subckt loads outp outn vss
.ends

.subckt mode_pins ocen bwlo pd vdd vss
.ends
"""
DUMMY_GATE = "vgate_d bg_d vss dc 0.4 exp({gate_d_end} {0.4 + gate_d_step} 0 1p {ramp + 20n} {gate_d_tau})"
RAMPS = {"ready_fast_ns": 10e-9, "ready_slow_ns": 10e-6}
RUN_AFTER_RAMP = 30e-6


def run_deck(tmp_path, stub=STUB, dummy_gate=DUMMY_GATE, **values):
    settings = dict(gate_s_step=0.02, gate_s_tau=1e-6, gate_s_end=0.4,
                    gate_d_step=0.02, gate_d_tau=0.5e-6, gate_d_end=0.4, iref_tau=0.2e-6)
    settings.update(values)
    deck = (ROOT / "benches" / "startup.sp").read_text()
    includes = re.findall(r"^\.include .*\n", deck, flags=re.MULTILINE)
    assert len(includes) == 4, includes
    deck = deck.replace(includes[0], stub.format(dummy_gate=dummy_gate, **settings), 1)
    for line in includes[1:]:
        deck = deck.replace(line, "", 1)
    assert DEVICE in deck
    deck = deck.replace(DEVICE, PROBE)
    (tmp_path / "startup.sp").write_text(deck)

    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    result = subprocess.run([executable, "-b", "startup.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    return result, result.stdout + result.stderr


def figures(log):
    found = {}
    for name, value in re.findall(r"^(ready_\w+_ns) = (\S+)$", log, flags=re.MULTILINE):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    assert sorted(found) == sorted(RAMPS), log
    return found


def expected(ramp, tau, step=0.02, band=0.005):
    return (ramp + 20e-9 + tau*math.log(abs(step)/band) - 0.95*ramp)*1e9


@pytest.mark.parametrize("slow", ["gate_s_tau", "gate_d_tau", "iref_tau"])
def test_the_slowest_of_the_three_sets_the_time(tmp_path, slow):
    taus = {"gate_s_tau": 0.3e-6, "gate_d_tau": 0.6e-6, "iref_tau": 0.2e-6}
    taus[slow] = 1.5e-6
    result, log = run_deck(tmp_path, **taus)
    assert result.returncode == 0, log
    step = 0.2 if slow == "iref_tau" else 0.02
    band = 0.05 if slow == "iref_tau" else 0.005
    for name, ready in figures(log).items():
        assert ready == pytest.approx(expected(RAMPS[name], 1.5e-6, step, band), rel=0.01), name


def test_a_gate_below_its_operating_point(tmp_path):
    result, log = run_deck(tmp_path, gate_d_step=-0.04, gate_d_tau=1e-6)
    assert result.returncode == 0, log
    for name, ready in figures(log).items():
        assert ready == pytest.approx(expected(RAMPS[name], 1e-6, 0.04), rel=0.01), name


@pytest.mark.parametrize("gate", ["gate_s_end", "gate_d_end"])
def test_a_gate_that_never_settles_takes_the_whole_run(tmp_path, gate):
    result, log = run_deck(tmp_path, **{gate: 0.41})
    assert result.returncode == 0, log
    assert log.count("not ready by the end of the run") == 2, log
    for name, ready in figures(log).items():
        whole = (RAMPS[name] + RUN_AFTER_RAMP - 0.95*RAMPS[name])*1e9
        assert ready == pytest.approx(whole, rel=1e-3), name


def test_a_missing_gate_is_an_error(tmp_path):
    result, log = run_deck(tmp_path, dummy_gate="")
    assert result.returncode != 0, log
    assert "the operating point lacks the reference current, vbn or a booster gate" in log
    assert "ready_" not in log and "settle_ns" not in log


def test_a_missing_reference_current_is_an_error(tmp_path):
    result, log = run_deck(tmp_path, stub=STUB.replace("vm1 mid vss 0", "rm1 mid vss 1k"))
    assert result.returncode != 0, log
    assert "the operating point lacks the reference current, vbn or a booster gate" in log
    assert "ready_" not in log and "settle_ns" not in log


def test_a_gate_that_leaves_its_band_again_counts_from_its_last_entry(tmp_path):
    # in at ramp + 0.2 us, out again from ramp + 0.58 us, in for good at ramp + 2.67 us
    swing = "vgate_d bg_d vss dc 0.4 pwl(0 0.42 {ramp + 0.2u} 0.4 {ramp + 0.5u} 0.4 {ramp + 1u} 0.43 {ramp + 3u} 0.4)"
    result, log = run_deck(tmp_path, dummy_gate=swing, gate_s_tau=0.3e-6)
    assert result.returncode == 0, log
    for name, ready in figures(log).items():
        ramp = RAMPS[name]
        assert ready == pytest.approx((ramp + 1e-6 + 2e-6*25/30 - 0.95*ramp)*1e9, rel=1e-3), name
