#!/usr/bin/env python3
"""Model command bench: the converter model at one corner over 40 mismatch seeds."""

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import converter, linearity, metrics, parameters, runs  # noqa: E402

SEEDS = range(1, 41)
COMPARATOR_SEEDS = range(1, 4)
OFFSET_DRAW_SEED = 7

# coherent tone near Nyquist at 2 MS/s, 2.0 Vpp differential
RATE_HZ = 2e6
TONE_POINTS = 2048
TONE_BIN = 1019
TONE_AMPLITUDE_V = 1.0

# slow ramp past both ends of the code range, about 120 hits a code
RAMP_POINTS = 131072
RAMP_OVERDRIVE = 1.05


def tone():
    phase = 2 * np.pi * TONE_BIN * np.arange(TONE_POINTS) / TONE_POINTS
    angular = 2 * np.pi * TONE_BIN * RATE_HZ / TONE_POINTS
    return TONE_AMPLITUDE_V * np.sin(phase), TONE_AMPLITUDE_V * angular * np.cos(phase)


def ramp(parameters_):
    reach = RAMP_OVERDRIVE * 2 ** (converter.BITS - 1) * converter.input_lsb_v(parameters_)
    return np.linspace(-reach, reach, RAMP_POINTS), np.zeros(RAMP_POINTS)


def seeded_parameters(base, weight_errors, offset_v):
    return dataclasses.replace(base, bit_weights_units=tuple(np.array(base.bit_weights_units) + weight_errors),
                               comparator_offset_v=float(offset_v))


def seed_figures(parameters_, seed):
    rng = np.random.default_rng(seed)
    inputs, slopes = tone()
    codes = converter.convert(inputs, slopes, parameters_, rng)
    sndr = metrics.sndr_db(codes, TONE_BIN)
    sfdr = metrics.sfdr_dbc(codes, TONE_BIN)
    dnl, inl = linearity.ramp_dnl_inl(converter.convert(*ramp(parameters_), parameters_, rng))
    return sndr, sfdr, linearity.largest_dnl(dnl), linearity.largest_inl(inl)


def main():
    try:
        corner = parameters.Corner.from_environment()
        measured = parameters.measure(corner, offset=False, array_seeds=SEEDS, comparator_seeds=COMPARATOR_SEEDS)
    except runs.RunError as error:
        sys.exit(f"model: {error}")
    base, weight_errors, unit_sigma, offsets = (measured.parameters, measured.weight_errors, measured.unit_sigma,
                                                measured.offsets_v)
    parameters.describe(base)

    # The comparator runs are too long for 40 seeds, so each seed draws its offset from their spread.
    offset_sigma = float(np.std(offsets, ddof=1))
    draws = np.random.default_rng(OFFSET_DRAW_SEED).normal(offsets.mean(), offset_sigma, len(SEEDS))
    print("comparator offsets of the mismatch runs (mV): " + " ".join(f"{1e3 * value:.3f}" for value in offsets))

    rows = []
    for index, seed in enumerate(SEEDS):
        seeded = seeded_parameters(base, weight_errors[index], draws[index])
        sndr, sfdr, (dnl, dnl_code), (inl, inl_code) = seed_figures(seeded, seed)
        rows.append((sndr, sfdr, dnl, inl))
        print(f"seed {seed:2d}: SNDR {sndr:6.2f} dB, SFDR {sfdr:6.2f} dBc, DNL {dnl:.3f} LSB at {dnl_code}, "
              f"INL {inl:.3f} LSB at {inl_code}")
    sndr, sfdr, dnl, inl = (np.array(column) for column in zip(*rows))

    worst = {
        "sndr_db": linearity.worst_seed(sndr, "min"),
        "sfdr_dbc": linearity.worst_seed(sfdr, "min"),
        "dnl_lsb": linearity.worst_seed(dnl, "max"),
        "inl_lsb": linearity.worst_seed(inl, "max"),
    }
    for name, (value, index) in worst.items():
        print(f"worst {name} at seed {SEEDS[index]}")

    # what the plots need to convert a seed again
    record = {
        "corner": dataclasses.asdict(corner) | {"folder": str(corner.folder), "header": str(corner.header),
                                                "netlist": str(corner.netlist)},
        "parameters": dataclasses.asdict(base),
        "seeds": list(SEEDS),
        "weight_errors_units": weight_errors.tolist(),
        "comparator_offsets_v": draws.tolist(),
        "figures": {"sndr_db": sndr.tolist(), "sfdr_dbc": sfdr.tolist(), "dnl_lsb": dnl.tolist(), "inl_lsb": inl.tolist()},
    }
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))
    print(f"block_cpu_s = {sum(runs.CPU_S.values()):.1f}")
    print(f"unit_sigma_pct = {100 * unit_sigma:.4f}")
    print(f"offset_sigma_lsb = {offset_sigma / corner.lsb_v:.4f}")
    for name, (value, _) in worst.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
