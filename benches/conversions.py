"""Codes and sampled inputs of a transient record of the whole converter."""

import os
import sys
from pathlib import Path

import numpy as np

from model import metrics
from model.metrics import crossings

# columns that the ramp and power decks write
TIME, INP, INN, TRACK, DVALID = range(5)
DOUT = slice(5, 15)

# columns of the ramp deck's plate record
CLOCK, TOPP, TOPN = range(1, 4)
STROBES = 10  # decisions 9 to 0
READ_BEFORE_S = 2e-9  # the plates are read this long before a strobe, clear of its kickback
# By the sixth strobe the plates are within about 16 mV of each other, so their own common-mode move
# in the first steps (nonlinear capacitance, the comparator's first reset) is over.
DRIFT_FROM_STROBE = 6


def read_record(path):
    record = metrics.read_columns(path, 15)
    if record.shape[1] != 15:
        raise ValueError(f"{path} has {record.shape[1]} columns, 15 wanted")
    return record


def conversions(record, vdd):
    """(conversion number from reset, sampling time, differential input, code) of each code that dvalid marks."""
    time = record[:, TIME]
    half = vdd / 2
    samples = crossings(time, record[:, TRACK], half, rising=False)
    valid = crossings(time, record[:, DVALID], half, rising=True)
    pairs = []
    for edge in valid:
        before = samples[samples < edge]
        if before.size == 0:
            raise ValueError(f"dvalid rose at {edge * 1e9:.1f} ns before any sample")
        number, at = before.size, before[-1]
        differential = np.interp(at, time, record[:, INP] - record[:, INN])
        # read the code 10 ns into the dvalid pulse, and refuse a bit that is not at a rail
        levels = np.array([np.interp(edge + 10e-9, time, record[:, column]) for column in range(DOUT.start, DOUT.stop)])
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            raise ValueError(f"dout is not at a logic level at {edge * 1e9:.1f} ns: {np.round(levels, 3)}")
        bits = levels > half
        code = int(sum(int(bit) << (9 - index) for index, bit in enumerate(bits)))
        pairs.append((number, at, differential, code))
    return pairs


def strobe_plates(plates, instants, vdd):
    """Top-plate voltages (P, N) read before each of the strobes that follow each sampling instant,
    one row a conversion."""
    time = plates[:, TIME]
    strobes = crossings(time, plates[:, CLOCK], vdd / 2, rising=True)
    instants = np.asarray(instants, dtype=float)
    if np.any(np.diff(instants) <= 0):
        raise ValueError("the sampling instants are not in order")
    reads = []
    for at, following in zip(instants, np.r_[instants[1:], np.inf]):
        own = strobes[(strobes > at) & (strobes < following)]
        if own.size != STROBES:
            raise ValueError(f"{own.size} strobes follow the sample at {at * 1e9:.1f} ns, {STROBES} wanted")
        if own[0] - READ_BEFORE_S < at or own[-1] > time[-1]:
            raise ValueError(f"the strobes after {at * 1e9:.1f} ns leave no time to read the plates")
        reads.append(own - READ_BEFORE_S)
    reads = np.array(reads)
    return np.interp(reads, time, plates[:, TOPP]), np.interp(reads, time, plates[:, TOPN])


def plate_readings(plates, instants, vdd):
    """Differential top-plate voltage before the first and before the last strobe after each sampling instant."""
    positive, negative = strobe_plates(plates, instants, vdd)
    differential = positive - negative
    return differential[:, 0], differential[:, -1]


def top_plate_drift_v(plates, instants, vdd):
    """Largest move of the top plates' common mode over the strobes from DRIFT_FROM_STROBE to the last,
    over every conversion.

    Merged-capacitor switching keeps the common mode once the plates have converged, so a move there
    is charge that the plates lose or gain."""
    positive, negative = strobe_plates(plates, instants, vdd)
    common = (positive + negative)[:, DRIFT_FROM_STROBE - 1:] / 2
    return float(np.max(common.max(axis=1) - common.min(axis=1)))


def report(pairs, expected, bench):
    """Prints each conversion, and stops the bench unless dvalid marked the expected number."""
    for number, at, differential, code in pairs:
        print(f"conversion {number} sampled at {at * 1e9:8.2f} ns: input {differential * 1e3:9.3f} mV, code {code}")
    if len(pairs) != expected:
        sys.exit(f"{bench}: {len(pairs)} conversions were marked by dvalid, {expected} expected")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("SIGNOFF_VDD is not set to a number")
