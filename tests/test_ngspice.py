import shutil
import subprocess

import numpy as np
import pytest

from measure import psrr
from measure.raw import read

DECK = """ngspice raw file check
vsupply vdd 0 dc 1.2 ac 1 pulse(1.2 1.0 1n 100p 100p 2n 5n)
r1 vdd outp 1k
c1 outp 0 1p
r2 vdd outn 3k
r3 outn 0 1k
.control
set num_threads=1
tran 10p 10n
let hr_m1a = v(outp) - 0.1
write tran_binary.raw time v(outp) v(outn) v(vdd) hr_m1a
set filetype=ascii
write tran_ascii.raw time v(outp) v(outn) v(vdd) hr_m1a
ac dec 20 100k 10g
write ac_ascii.raw frequency v(outp) v(outn) v(vdd)
set filetype=binary
write ac_binary.raw frequency v(outp) v(outn) v(vdd)
.endc
.end
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH, so its raw files can't be checked"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "rc.sp").write_text(DECK)
    result = subprocess.run(
        [executable, "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_transient_binary_and_ascii_agree(folder):
    binary = read(folder / "tran_binary.raw")
    ascii = read(folder / "tran_ascii.raw")
    assert binary.name == "Transient Analysis"
    assert binary.names == ["time", "v(outp)", "v(outn)", "v(vdd)", "hr_m1a"]
    assert binary.points == ascii.points > 100

    time = binary.vector("time")
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9, rel=1e-9)
    assert binary.vector("outn") == pytest.approx(binary.vector("vdd") / 4, abs=1e-9)
    assert binary.vector("hr_m1a") == pytest.approx(binary.vector("outp") - 0.1, abs=1e-12)
    for name in binary.names:
        assert ascii.vector(name) == pytest.approx(binary.vector(name), rel=1e-14, abs=1e-20)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_sweep_matches_the_circuit(folder, name):
    plot = read(folder / name)
    assert plot.name == "AC Analysis" and plot.is_complex
    frequency = plot.vector("frequency").real
    assert frequency[[0, -1]] == pytest.approx([1e5, 1e10], rel=1e-9)

    low_pass = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    assert plot.vector("v(outp)") == pytest.approx(low_pass, rel=1e-6)
    assert plot.vector("v(vdd)") == pytest.approx(np.ones_like(low_pass), rel=1e-12)

    # the difference falls across the band, so the largest gain is at 1 MHz
    expected = 20 * np.log10(abs(1 / (1 + 2j * np.pi * 1e6 * 1e-9) - 0.25))
    assert psrr.measure(folder / name)["psrr_db"] == pytest.approx(expected, abs=1e-6)
