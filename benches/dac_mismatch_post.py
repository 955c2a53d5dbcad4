"""Capacitor weights from the top-plate steps that benches/dac_mismatch.sp records."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conversions import run_folder, supply  # noqa: E402
from model import dac  # noqa: E402
from model.metrics import read_columns  # noqa: E402

def main():
    vdd = supply()
    try:
        by_side = dac.steps(read_columns(run_folder() / "dac_mismatch.txt", 12), vdd / 2)
        weights = np.array([dac.normalised_weights(side) for side in by_side])
    except (OSError, ValueError) as error:
        sys.exit(f"dac_mismatch: {error}")
    for capacitor in range(dac.BITS - 2, -1, -1):
        print(f"capacitor {capacitor}: P {weights[0, capacitor]:9.4f} LSB, N {weights[1, capacitor]:9.4f} LSB")
    # The top-plate junctions make each side's steps grow or shrink with the swing, in opposite
    # directions on the two sides, so the unit sigma is fitted to the differential weights.
    differential = weights.mean(axis=0)
    print(f"rms_error_lsb = {dac.sine_rms_error_lsb(differential):.4f}")
    print(f"unit_sigma_pct = {100 * dac.unit_sigma([differential], sides=2):.4f}")


if __name__ == "__main__":
    main()
