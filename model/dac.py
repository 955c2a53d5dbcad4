"""Capacitor weights of the merged-capacitor DAC and the code error that they give."""

import numpy as np

from model.metrics import crossings

BITS = 10
UNITS = 2 ** np.arange(BITS - 1)  # capacitor k holds 2**k units, one LSB each in the differential DAC

# columns of a step record: time, the two top plates, then the controls of capacitors 8 to 0
TIME, TOPP, TOPN = range(3)
SETTLE_GUARD_S = 2e-9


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


def steps(record, level, signs=(1, -1)):
    """Top-plate step of each capacitor on each side, from 2 ns before its control's rising edge to 2 ns
    before the control falls again, or before the next control rises, or before the record ends."""
    time = record[:, TIME]
    rises = []
    for column, capacitor in enumerate(range(BITS - 2, -1, -1)):
        wave = record[:, 3 + column]
        up = crossings(time, wave, level, rising=True)
        down = crossings(time, wave, level, rising=False)
        if up.size != 1 or down.size > 1 or (down.size and down[0] < up[0]):
            raise ValueError(f"capacitor {capacitor} stepped {up.size} times up and {down.size} down, once up wanted")
        rises.append((up[0], down[0] if down.size else None))
    by_side = np.zeros((2, BITS - 1))
    for column, capacitor in enumerate(range(BITS - 2, -1, -1)):
        rise, fall = rises[column]
        later = [other for other, _ in rises if other > rise]
        end = fall if fall is not None else min(later, default=time[-1])
        before, after = rise - SETTLE_GUARD_S, end - SETTLE_GUARD_S
        for side, sign in zip((TOPP, TOPN), signs):
            levels = np.interp([before, after], time, record[:, side])
            by_side[side - TOPP, capacitor] = sign * (levels[1] - levels[0])
    return by_side
