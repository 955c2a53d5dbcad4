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


def steps(record, level, signs=(1, -1)):
    """Top-plate step of each capacitor on each side, from 2 ns before its control's rising edge to 2 ns
    before the control falls again, or before the next control rises, or before the record ends."""
    time = record[:, TIME]
    rises = []
    for column, capacitor in enumerate(range(dac.BITS - 2, -1, -1)):
        wave = record[:, 3 + column]
        up = crossings(time, wave, level, rising=True)
        down = crossings(time, wave, level, rising=False)
        if up.size != 1 or down.size > 1 or (down.size and down[0] < up[0]):
            raise ValueError(f"capacitor {capacitor} stepped {up.size} times up and {down.size} down, once up wanted")
        rises.append((up[0], down[0] if down.size else None))
    by_side = np.zeros((2, dac.BITS - 1))
    for column, capacitor in enumerate(range(dac.BITS - 2, -1, -1)):
        rise, fall = rises[column]
        later = [other for other, _ in rises if other > rise]
        end = fall if fall is not None else min(later, default=time[-1])
        before, after = rise - SETTLE_GUARD_S, end - SETTLE_GUARD_S
        for side, sign in zip((TOPP, TOPN), signs):
            levels = np.interp([before, after], time, record[:, side])
            by_side[side - TOPP, capacitor] = sign * (levels[1] - levels[0])
    return by_side


def main():
    vdd = supply()
    try:
        by_side = steps(read_columns(run_folder() / "dac_mismatch.txt", 12), vdd / 2)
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
