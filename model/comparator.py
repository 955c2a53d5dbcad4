"""Comparator readings from transient records."""

import numpy as np

from model.metrics import crossings

# columns of an offset record
TIME, INP, INN, CLOCK, DECISION = range(5)


def trip_point(record, vdd):
    """Differential input at which the registered decision first turns from 0 to 1, and the number of flips."""
    time = record[:, TIME]
    half = vdd / 2
    strobes = crossings(time, record[:, CLOCK], half, rising=True)
    registers = crossings(time, record[:, CLOCK], half, rising=False)
    if strobes.size < 3:
        raise ValueError(f"{strobes.size} strobes in the record")
    inputs, decisions = [], []
    for strobe in strobes:
        # the flip-flop registers dec on the falling edge; read its output 2 ns after that edge
        after = registers[registers > strobe]
        if after.size == 0:
            break
        level = float(np.interp(after[0] + 2e-9, time, record[:, DECISION]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"the registered decision is not at a logic level after {strobe * 1e9:.1f} ns")
        inputs.append(float(np.interp(strobe, time, record[:, INP] - record[:, INN])))
        decisions.append(level > half)
    flips = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if decisions[0] or not decisions[-1]:
        raise ValueError("the ramp does not cross the trip point: the offset lies outside its span")
    first = next(index for index in flips if decisions[index])
    return (inputs[first - 1] + inputs[first]) / 2, len(flips)
