"""Capacitor weights from the top-plate steps that benches/dac_mismatch.sp records."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conversions import crossings, run_folder, supply  # noqa: E402
from model import dac  # noqa: E402
from model.metrics import read_columns  # noqa: E402

TIME, TOPP, TOPN = range(3)
SETTLE_GUARD_S = 2e-9


def steps(record, vdd):
    """Top-plate step of each capacitor on each side, from 2 ns before its rising control edge to 2 ns before its fall."""
    time = record[:, TIME]
    by_side = np.zeros((2, dac.BITS - 1))
    for column, capacitor in enumerate(range(dac.BITS - 2, -1, -1)):
        wave = record[:, 3 + column]
        rises = crossings(time, wave, vdd / 2, rising=True)
        falls = crossings(time, wave, vdd / 2, rising=False)
        if rises.size != 1 or falls.size != 1:
            raise ValueError(f"capacitor {capacitor} stepped {rises.size} times up and {falls.size} down, once wanted")
        before, after = rises[0] - SETTLE_GUARD_S, falls[0] - SETTLE_GUARD_S
        for side, sign in ((TOPP, 1), (TOPN, -1)):
            levels = np.interp([before, after], time, record[:, side])
            by_side[side - TOPP, capacitor] = sign * (levels[1] - levels[0])
    return by_side


def main():
    vdd = supply()
    try:
        by_side = steps(read_columns(run_folder() / "dac_mismatch.txt", 12), vdd)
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
