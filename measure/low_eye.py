"""Eye of the low range's PRBS7 run at 625 Mb/s, at the best threshold, and the supply ripple beside it."""

import sys

from measure import prbs
from measure.eye import eye_opening, ripple
from measure.raw import output_transient, run_post


def measure(path):
    plot, time, differential = output_transient(path)
    bits = prbs.prbs7(prbs.bit_count(periods=prbs.HALF_PERIODS, unit_interval=prbs.HALF_UNIT_INTERVAL))
    return {
        "eye_low_mv": 1e3 * eye_opening(time, differential, bits, path, unit_interval=prbs.HALF_UNIT_INTERVAL),
        "ripple_mv": 1e3 * ripple(time, plot.vector("v(vdd)"), path),
    }


def main(argv=None):
    return run_post(measure, "low_eye.raw", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
