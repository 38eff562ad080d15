"""Supply rejection: the largest gain from VDD to the differential output over the band."""

import sys

import numpy as np

from measure.raw import MeasureError, read, run_post

BAND = (1e6, 1e9)

# a peak just above the band, which the row does not see, is printed as well
WIDE_BAND = (1e6, 2e9)


def largest_gain(frequency, gain, band=BAND, path="sweep"):
    """Largest of the gain in dB over the band, with the band ends interpolated on a log axis."""
    low, high = band
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency sweep is not ascending")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(
            f"{path}: the sweep spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
            f"and does not cover {low:.4g} to {high:.4g} Hz"
        )
    inside = (frequency >= low) & (frequency <= high)
    ends = np.interp(np.log10(band), np.log10(frequency), gain)
    return float(max(gain[inside].max(initial=-np.inf), ends.max()))


def measure(path):
    plot = read(path)
    if not plot.is_complex:
        raise MeasureError(f"{path}: plot '{plot.name}' is real, the supply rejection needs an AC sweep")
    frequency = plot.vector("frequency").real
    output = plot.vector("v(outp)") - plot.vector("v(outn)")
    supply = np.abs(plot.vector("v(vdd)"))
    if np.any(supply == 0):
        raise MeasureError(f"{path}: v(vdd) is zero at some frequency, so the gain is undefined")
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(output) / supply)
    largest = largest_gain(frequency, gain, path=path)
    if not np.isfinite(largest):
        raise MeasureError(f"{path}: the differential output is zero, so the gain in dB is not finite")
    return {"psrr_db": largest, "psrr_2ghz_db": largest_gain(frequency, gain, band=WIDE_BAND, path=path)}


def main(argv=None):
    return run_post(measure, "psrr.raw", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
