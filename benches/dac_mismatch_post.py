"""Capacitor weights from the top-plate steps that benches/dac_mismatch.sp records."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conversions import run_folder, supply  # noqa: E402
from model import dac  # noqa: E402
from model.metrics import read_columns  # noqa: E402

COLUMNS = 12


def side_weights(record, vdd):
    """Normalised weights of capacitors 0 to 8 in LSB, a row for the P and the N side."""
    return np.array([dac.normalised_weights(side) for side in dac.steps(record, vdd / 2)])


def figures(record, nominal, vdd):
    """Weights of the seed, its rms code error over a sine and the fitted unit sigma in %.

    The code error takes the seed's own differential weights, wiring errors included. The unit sigma
    is fitted to each side's weights less those of the mismatch-free run, which leaves out the wiring.
    """
    weights = side_weights(record, vdd)
    errors = weights - side_weights(nominal, vdd)
    return {
        "weights": weights,
        "rms_error_lsb": dac.sine_rms_error_lsb(weights.mean(axis=0)),
        "unit_sigma_pct": 100 * dac.unit_sigma(dac.UNITS + errors, sides=1),
    }


def main():
    vdd = supply()
    folder = run_folder()
    try:
        result = figures(read_columns(folder / "dac_mismatch.txt", COLUMNS),
                         read_columns(folder / "dac_nominal.txt", COLUMNS), vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"dac_mismatch: {error}")
    weights = result["weights"]
    for capacitor in range(dac.BITS - 2, -1, -1):
        print(f"capacitor {capacitor}: P {weights[0, capacitor]:9.4f} LSB, N {weights[1, capacitor]:9.4f} LSB")
    print(f"rms_error_lsb = {result['rms_error_lsb']:.4f}")
    print(f"unit_sigma_pct = {result['unit_sigma_pct']:.4f}")


if __name__ == "__main__":
    main()
