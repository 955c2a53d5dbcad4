"""THD and third harmonic of the held samples that benches/sampler.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.metrics import harmonic_dbc, read_columns, thd_dbc

SAMPLES = 16
TONE_BIN = 7


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "sampler.txt"
    if not path.is_file():
        sys.exit(f"sampler_post: {path} is missing, so the deck did not finish")
    try:
        rows = read_columns(path, 2)
    except (OSError, ValueError) as error:
        sys.exit(f"sampler_post: {error}")
    if len(rows) != SAMPLES:
        sys.exit(f"sampler_post: {path} holds {len(rows)} samples, {SAMPLES} wanted")
    try:
        thd = thd_dbc(rows[:, 1], TONE_BIN)
        hd3 = harmonic_dbc(rows[:, 1], TONE_BIN, 3)
    except ValueError as error:
        sys.exit(f"sampler_post: {error}")
    print(f"thd_dbc = {thd:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")


if __name__ == "__main__":
    main()
