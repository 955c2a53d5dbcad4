"""Capacitor weights of the merged-capacitor DAC and the code error that they give."""

import numpy as np

from model.metrics import crossings

BITS = 10
UNITS = 2 ** np.arange(BITS - 1)  # capacitor k holds 2**k units, one LSB each in the differential DAC

# columns of a step record: time, the two top plates, then the controls of capacitors 8 to 0
# (a trip record has the marks of phases P8 to P0 and then N8 to N0)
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


def trip_steps(record, level):
    """Each half's own step in each capacitor's phase and its dummy's step, in V, from a trip record.

    In phase P of capacitor k the P top plate moves by (w_k - w_k-1 - ... - w_0 - w_dummy) volts of a
    unit, and the N top plate by minus its dummy. Phase N moves the plates the other way round. Each
    step is the mean of the move as the phase starts and the move back, read as long after its end,
    so that a slow drift of the plates cancels.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 2 or record.shape[1] != 3 + 2 * (BITS - 1):
        raise ValueError(f"a trip record has {3 + 2 * (BITS - 1)} columns, got shape {record.shape}")
    time = record[:, TIME]
    phases = []
    for half in range(2):
        for capacitor in range(BITS - 2, -1, -1):
            wave = record[:, 3 + half * (BITS - 1) + BITS - 2 - capacitor]
            up = crossings(time, wave, level, rising=True)
            down = crossings(time, wave, level, rising=False)
            if up.size != 1 or down.size != 1 or down[0] < up[0]:
                raise ValueError(f"phase {'PN'[half]}{capacitor} started {up.size} times and ended {down.size} times, "
                                 "once each wanted")
            phases.append((half, capacitor, up[0], down[0]))
    starts = sorted(start for _, _, start, _ in phases)
    own = np.zeros((2, BITS - 1))
    dummy = np.zeros((2, BITS - 1))
    for half, capacitor, start, end in phases:
        later = [other for other in starts if other > start]
        reads = np.array([start, end, min(later + [2 * end - start])]) - SETTLE_GUARD_S
        if reads[-1] > time[-1]:
            raise ValueError(f"the record ends before phase {'PN'[half]}{capacitor} has returned")
        for plate in range(2):
            before, during, after = np.interp(reads, time, record[:, TOPP + plate])
            step = (during - before - (after - during)) / 2
            sign = 1 if half == 0 else -1
            if plate == half:
                own[plate, capacitor] = sign * step
            else:
                dummy[plate, capacitor] = -sign * step
    return own, dummy.mean(axis=1)


def trip_weights(differences, dummy):
    """Weights in units, summing to 511, from each capacitor's difference against the smaller ones and
    the dummy, and from the dummy's own step, all in V of one half's top plate.

    Capacitor 0 is the dummy plus its difference, and each capacitor above is the sum of all below
    it plus its own difference.
    """
    differences = np.asarray(differences, dtype=float)
    if differences.shape != (BITS - 1,) or not np.all(np.isfinite(differences)):
        raise ValueError(f"nine finite differences wanted, got {differences}")
    if not np.isfinite(dummy) or dummy <= 0:
        raise ValueError(f"the dummy's step must be a positive number, got {dummy}")
    below, weights = dummy, []
    for difference in differences:
        weights.append(below + difference)
        below += weights[-1]
    if min(weights) <= 0:
        raise ValueError(f"the differences give a capacitor of no weight: {np.array(weights) / dummy} units")
    return normalised_weights(weights)
