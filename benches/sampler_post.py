"""THD and third harmonic of the held samples that benches/sampler.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.metrics import power_spectrum, read_columns, thd_dbc

SAMPLES = 16
TONE_BIN = 7


def hd3_dbc(samples, tone_bin):
    power = power_spectrum(samples)
    third = 3 * tone_bin % len(samples)
    third = min(third, len(samples) - third)
    if third in (0, tone_bin):
        raise ValueError(f"the third harmonic of bin {tone_bin} folds onto DC or the tone")
    return 10 * np.log10(max(power[third], power[tone_bin] * 1e-30) / power[tone_bin])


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
        hd3 = hd3_dbc(rows[:, 1], TONE_BIN)
    except ValueError as error:
        sys.exit(f"sampler_post: {error}")
    print(f"thd_dbc = {thd:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")


if __name__ == "__main__":
    main()
