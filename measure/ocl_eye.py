"""Eyes of the offset-cancellation loop's PRBS7 runs, taken at zero threshold."""

import argparse
import os
import sys
from pathlib import Path

from measure import prbs
from measure.eye import eye_opening
from measure.raw import output_transient, print_figures

# raw file of each run and the figure it gives
RUNS = {"eye_ocl.raw": "eye_ocl_mv", "eye_ocl_high.raw": "eye_ocl_high_mv"}


def measure(folder):
    """Zero-threshold eye of each run, and the best-threshold eye beside it for the record."""
    bits = prbs.prbs7(prbs.bit_count())
    figures = {}
    for name, figure in RUNS.items():
        path = Path(folder) / name
        _, time, differential = output_transient(path)
        figures[figure] = 1e3 * eye_opening(time, differential, bits, path, zero_threshold=True)
        figures[figure.replace("_mv", "_best_mv")] = 1e3 * eye_opening(time, differential, bits, path)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder of the raw files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return print_figures(measure, folder)


if __name__ == "__main__":
    sys.exit(main())
