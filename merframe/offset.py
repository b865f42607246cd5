"""Worst CDS offset over both read polarities and the reads that follow a full-scale difference."""

import os
import sys
from pathlib import Path

from merframe.records import MeasurementError, read_figures

READS = ["offset_a_mv", "offset_b_mv", "carry_a_mv", "carry_b_mv"]


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasurementError("no values")
    return max(values, key=abs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = read_figures(folder / "run.log", READS)
    except MeasurementError as problem:
        print(f"offset: {problem}", file=sys.stderr)
        return 1

    print(f"offset_mv = {worst_signed([figures[name] for name in READS]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
