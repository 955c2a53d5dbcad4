#!/usr/bin/env python3
"""Weights command bench: the extracted array's bit weights read at the comparator's trip point."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import dac, parameters, runs  # noqa: E402


def largest_error(by_side):
    """Largest |weight - 2^k| in units over both halves, and the half and capacitor that give it."""
    by_side = np.asarray(by_side, dtype=float)
    if by_side.shape != (2, dac.BITS - 1) or not np.all(np.isfinite(by_side)):
        raise ValueError(f"two halves of nine weights wanted, got {by_side}")
    errors = np.abs(by_side - dac.UNITS)
    half, capacitor = np.unravel_index(errors.argmax(), errors.shape)
    return float(errors[half, capacitor]), "PN"[half], int(capacitor)


def main():
    try:
        corner = parameters.Corner.from_environment()
        _, by_side = parameters.trip_weights(corner)
    except runs.RunError as error:
        sys.exit(f"weights: {error}")

    for half, weights in zip("PN", by_side):
        print(f"{half} half, capacitors 0 to 8 (units): " + " ".join(f"{weight:.4f}" for weight in weights))
        print(f"{half} half, errors (units): " + " ".join(f"{error:+.4f}" for error in weights - dac.UNITS))
    error, half, capacitor = largest_error(by_side)
    print(f"largest error on capacitor {capacitor} of the {half} half")
    print(f"weight_error_units = {error:.5f}")


if __name__ == "__main__":
    main()
