"""Input offset of the comparator from the decisions that benches/comparator_offset.sp registers."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conversions import run_folder, supply  # noqa: E402
from model.comparator import trip_point  # noqa: E402
from model.metrics import read_columns  # noqa: E402

LSB = 2.0 / 1024


def main():
    vdd = supply()
    path = run_folder() / "offset.txt"
    try:
        trip, flips = trip_point(read_columns(path, 5), vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"comparator_offset: {error}")
    print(f"decision flips over the ramp: {flips}")
    print(f"offset_mv = {trip * 1e3:.4f}")
    print(f"offset_lsb = {trip / LSB:.4f}")


if __name__ == "__main__":
    main()
