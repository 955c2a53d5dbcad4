"""Histogram DNL and INL of ramp records, and the worst figure over seeds."""

import numpy as np

# DNL of a histogram is quantised to one over the hits per code
MINIMUM_MEAN_HITS = 16


def _codes(codes, bits):
    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise ValueError(f"a record needs at least one code in one dimension, got shape {record.shape}")
    if record.dtype.kind not in "iuf":
        raise ValueError(f"codes must be integers, got {record.dtype}")
    if record.dtype.kind == "f":
        if not np.all(np.isfinite(record)) or np.any(record != np.round(record)):
            raise ValueError("the record holds a code that is not an integer")
    if record.min() < 0 or record.max() > 2 ** bits - 1:
        raise ValueError(f"codes run from {record.min()} to {record.max()}, outside 0 to {2 ** bits - 1}")
    return record.astype(np.int64)


def histogram(codes, bits=10):
    """Hits of each code 0 to 2**bits - 1."""
    return np.bincount(_codes(codes, bits), minlength=2 ** bits)


def ramp_dnl_inl(codes, bits=10):
    """DNL and INL in LSB, indexed by code, from a slow uniform ramp that overdrives both ends.

    The outermost codes hit, which are 0 and 2**bits - 1 for an overdriven ramp, take the overrange
    and are left out, as is every code beyond them. Those codes read NaN. A missed code between them
    is kept with a DNL of -1. DNL is the hits of a code over the mean hits of the codes kept, less one.
    INL of a code is the cumulative DNL through that code, which is the error of its upper transition,
    with the end-point line through the outermost transitions kept removed.
    """
    hits = histogram(codes, bits)
    hit = np.flatnonzero(hits)
    first, last = hit[0] + 1, hit[-1] - 1
    if last - first < 1:
        raise ValueError(f"the ramp hits codes {hit[0]} to {hit[-1]}, too few to leave two codes inside")

    kept = hits[first:last + 1]
    mean = kept.mean()
    if mean < MINIMUM_MEAN_HITS:
        raise ValueError(f"{mean:.1f} hits a code on average, at least {MINIMUM_MEAN_HITS} wanted")

    dnl_kept = kept / mean - 1
    transitions = np.concatenate(([0.0], np.cumsum(dnl_kept)))
    transitions -= np.linspace(transitions[0], transitions[-1], transitions.size)

    dnl = np.full(2 ** bits, np.nan)
    inl = np.full(2 ** bits, np.nan)
    dnl[first:last + 1] = dnl_kept
    inl[first:last + 1] = transitions[1:]
    return dnl, inl


def _largest(figures):
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or not np.any(np.isfinite(figures)):
        raise ValueError("no code holds a figure")
    code = int(np.nanargmax(np.abs(figures)))
    return float(abs(figures[code])), code


def largest_dnl(dnl):
    """Largest absolute DNL and its code."""
    return _largest(dnl)


def largest_inl(inl):
    """Largest absolute INL and its code."""
    return _largest(inl)


def worst_seed(figures, worst):
    """Worst figure over seeds and its seed index: worst="min" for SNDR and SFDR, "max" for DNL and INL."""
    values = np.asarray(figures, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"one figure a seed wanted, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a seed holds a figure that is not a finite number")
    if worst == "min":
        seed = int(np.argmin(values))
    elif worst == "max":
        seed = int(np.argmax(values))
    else:
        raise ValueError(f"worst must be 'min' or 'max', got {worst!r}")
    return float(values[seed]), seed
