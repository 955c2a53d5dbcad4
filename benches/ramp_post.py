"""Ramp figures: the code error after a best-fit gain and offset, and the end codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conversions import conversions, read_record, run_folder, supply  # noqa: E402
from model import metrics  # noqa: E402

EXPECTED = 4


def main():
    try:
        pairs = conversions(read_record(run_folder() / "ramp.txt"), supply())
    except (OSError, ValueError) as error:
        sys.exit(f"ramp: {error}")
    for number, at, differential, code in pairs:
        print(f"conversion {number} sampled at {at * 1e9:8.2f} ns: input {differential * 1e3:9.3f} mV, code {code}")
    if pairs:
        print(f"first_valid_conversion = {pairs[0][0]}")
    if len(pairs) != EXPECTED:
        sys.exit(f"ramp: {len(pairs)} conversions were marked by dvalid, {EXPECTED} expected")
    inputs = [pair[2] for pair in pairs]
    codes = [pair[3] for pair in pairs]
    print(f"conversions = {len(pairs)}")
    print(f"code_at_min = {codes[0]}")
    print(f"code_at_max = {codes[-1]}")
    print(f"max_error_lsb = {metrics.ramp_error_lsb(inputs, codes):.4f}")


if __name__ == "__main__":
    main()
