import pytest

from model import ngspice

DECK = """runner check
v1 a 0 1
r1 a 0 1k
.control
{threads}
op
{extra}
.endc
.end
"""


def write(folder, threads="set num_threads=1", extra=""):
    deck = folder / "check.sp"
    deck.write_text(DECK.format(threads=threads, extra=extra))
    return deck


def test_clean_deck_runs_and_is_logged(tmp_path):
    output, cpu = ngspice.run(write(tmp_path, extra='echo "current = 1e-3"'))
    assert "current = 1e-3" in output
    assert cpu >= 0
    assert (tmp_path / "check.log").read_text() == output


def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(ngspice.RunError, match="num_threads=1"):
        ngspice.run(write(tmp_path, threads="set num_threads=4"))


@pytest.mark.parametrize("extra, message", [
    ('echo "Error: no such vector v(out)"', "no such vector"),
    ("quit 1", "exit status 1"),
    ('echo "unrecognized parameter (zero_freq) - ignored"', "unrecognized parameter"),
    ('echo "Warning: Model issue on line 3"', "Model issue"),
])
def test_deck_with_an_error_fails(tmp_path, extra, message):
    with pytest.raises(ngspice.RunError, match=message):
        ngspice.run(write(tmp_path, extra=extra))


def test_deck_that_runs_too_long_fails(tmp_path):
    deck = write(tmp_path, extra="tran 1p 10u")
    with pytest.raises(ngspice.RunError, match="did not finish within"):
        ngspice.run(deck, timeout=0.5)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="no such deck"):
        ngspice.run(tmp_path / "none.sp")


def test_one_path_to_the_compiled_model():
    from model import bench, long_prbs
    assert bench.OSDI == long_prbs.OSDI == ngspice.ROOT / "build" / "model" / "patra.osdi"
