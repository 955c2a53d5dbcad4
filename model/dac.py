"""Capacitor weights of the merged-capacitor DAC and the code error that they give."""

import numpy as np

BITS = 10
UNITS = 2 ** np.arange(BITS - 1)  # capacitor k holds 2**k units, one LSB each in the differential DAC


def normalised_weights(steps):
    """Weights in LSB from measured top-plate steps of capacitors 0 to 8, scaled so that they sum to 511."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (BITS - 1,):
        raise ValueError(f"nine capacitor steps wanted, got shape {steps.shape}")
    if not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ValueError(f"every capacitor step must be a positive number: {steps}")
    return steps * UNITS.sum() / steps.sum()


def transition_error_lsb(weights, codes):
    """Error of the decision level behind each code: decision k + 1 switches capacitor k up or down."""
    weights = np.asarray(weights, dtype=float)
    codes = np.asarray(codes, dtype=int)
    bits = (codes[:, None] >> np.arange(1, BITS)) & 1
    return ((2 * bits - 1) * (weights - UNITS)).sum(axis=1)


def sine_rms_error_lsb(weights, points=8192, cycles=1021):
    """Rms code error over a coherent full-scale sine, after a best-fit gain and offset."""
    phase = 2 * np.pi * cycles * np.arange(points) / points
    levels = 511.5 + 511.5 * np.sin(phase)
    codes = np.clip(np.floor(levels), 0, 2 ** BITS - 1).astype(int)
    error = transition_error_lsb(weights, codes)
    gain, offset = np.polyfit(codes, error, 1)
    return float(np.sqrt(np.mean((error - gain * codes - offset) ** 2)))


def unit_sigma(weights, sides=1):
    """Relative sigma of one unit capacitor from rows of normalised weights, each row the average of sides halves.

    Normalising by the sum correlates each weight with the total, so the variance of the relative
    error of capacitor k is sigma**2 * (1/n_k - 1/511) / sides, and each weight is scaled back by that.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 2 or weights.shape[1] != BITS - 1:
        raise ValueError(f"rows of nine weights wanted, got shape {weights.shape}")
    relative = (weights - UNITS) / UNITS
    spread = 1 / UNITS - 1 / UNITS.sum()
    return float(np.sqrt(sides * np.mean(relative ** 2 / spread)))
