import numpy as np
import pytest

from cases import rawfiles
from measure.raw import RawError, read, read_plots


def transient(path, binary=True, **extra):
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "v(outp)": 0.4 + time * 1e8, "v(outn)": np.full(11, 0.35), **extra}
    return rawfiles.write_raw(path, vectors, binary=binary)


@pytest.mark.parametrize("binary", [True, False])
def test_real_round_trip(tmp_path, binary):
    plot = read(transient(tmp_path / "tran.raw", binary))
    assert plot.name == "Transient Analysis"
    assert not plot.is_complex
    assert plot.points == 11
    assert plot.vector("time")[-1] == pytest.approx(1e-9, rel=1e-15)
    assert plot.vector("v(outp)") == pytest.approx(0.4 + np.linspace(0, 0.1, 11), rel=1e-14)


@pytest.mark.parametrize("binary", [True, False])
def test_complex_round_trip(tmp_path, binary):
    frequency = rawfiles.sweep(1e6, 1e9, 10)
    response = 1 / (1 + 1j * frequency / 1e8)
    path = rawfiles.write_raw(
        tmp_path / "ac.raw", {"frequency": frequency.astype(complex), "v(outp)": response}, "AC Analysis", binary
    )
    plot = read(path)
    assert plot.is_complex
    assert plot.vector("frequency").real == pytest.approx(frequency, rel=1e-14)
    assert plot.vector("outp") == pytest.approx(response, rel=1e-14)


def test_names_ignore_case_and_voltage_wrapper(tmp_path):
    plot = read(transient(tmp_path / "tran.raw", hr_M1A=np.ones(11)))
    assert plot.vector("V(OUTP)") == pytest.approx(plot.vector("outp"))
    assert plot.vector("v(hr_m1a)") == pytest.approx(np.ones(11))
    assert plot.starting_with("HR_") == ["hr_M1A"]


def test_second_plot_is_read(tmp_path):
    first = transient(tmp_path / "first.raw", binary=True).read_bytes()
    second = transient(tmp_path / "second.raw", binary=False).read_bytes()
    both = tmp_path / "both.raw"
    both.write_bytes(first + second.replace(b"Transient Analysis", b"AC Analysis"))
    assert [plot.name for plot in read_plots(both)] == ["Transient Analysis", "AC Analysis"]
    assert read(both, "transient").points == 11
    with pytest.raises(RawError, match="2 plots"):
        read(both)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(tmp_path, binary):
    path = rawfiles.truncate(transient(tmp_path / "cut.raw", binary), keep=0.8)
    with pytest.raises(RawError, match="cut.raw: truncated"):
        read(path)


def test_truncated_header_fails(tmp_path):
    path = transient(tmp_path / "cut.raw")
    data = path.read_bytes()
    path.write_bytes(data[: data.index(b"Variables:") + 12])
    with pytest.raises(RawError, match="cut.raw: truncated header"):
        read(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"Title:", b"Tilte:", "must begin with 'Title:'"),
        (b"No. Points: 11", b"No. Points: eleven", "not a count"),
        (b"Flags: real", b"Flags: rael", "unknown flags"),
        (b"\t1\tv(outp)", b"\t7\tv(outp)", "expected variable 1"),
        (b"Binary:", b"Bin4ry:", "expected 'Binary:' or 'Values:'"),
        (b"Plotname: Transient Analysis\n", b"Plotname Transient Analysis\n", "garbled header line"),
    ],
)
def test_garbled_header_fails(tmp_path, old, new, message):
    path = rawfiles.replace(transient(tmp_path / "bad.raw"), old, new)
    with pytest.raises(RawError, match=f"bad.raw: .*{message}"):
        read(path)


def test_point_count_mismatch_fails(tmp_path):
    path = rawfiles.replace(transient(tmp_path / "count.raw", binary=False), b"No. Points: 11", b"No. Points: 10")
    with pytest.raises(RawError, match="count.raw: truncated or garbled, 44 numbers where 10 points"):
        read(path)


def test_binary_data_beyond_the_point_count_fails(tmp_path):
    path = rawfiles.replace(transient(tmp_path / "count.raw"), b"No. Points: 11", b"No. Points: 10")
    with pytest.raises(RawError, match="count.raw: 24 bytes follow the data of plot 'Transient Analysis'"):
        read(path)


def test_padded_short_vector_fails(tmp_path):
    # ngspice marks a vector shorter than its plot with dims= and pads it with zeros
    path = rawfiles.replace(transient(tmp_path / "short.raw", hr_m5a=np.zeros(11)), b"hr_m5a\tnotype", b"hr_m5a\tnotype dims=1")
    plot = read(path)
    with pytest.raises(RawError, match="short.raw: vector hr_m5a holds 1 points but the plot holds 11"):
        plot.vector("hr_m5a")


def test_missing_vector_fails(tmp_path):
    plot = read(transient(tmp_path / "tran.raw"))
    with pytest.raises(RawError, match=r"tran.raw: no vector v\(vdd\)"):
        plot.vector("v(vdd)")


@pytest.mark.parametrize("binary", [True, False])
def test_nan_fails(tmp_path, binary):
    outn = np.full(11, 0.35)
    outn[4] = np.nan
    plot = read(transient(tmp_path / "nan.raw", binary, **{"v(outn)": outn}))
    with pytest.raises(RawError, match=r"nan.raw: vector v\(outn\) has 1 NaN .* point 4"):
        plot.vector("v(outn)")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawError, match="absent.raw: can't be read"):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw: empty file"):
        read(tmp_path / "empty.raw")
