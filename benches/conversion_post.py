"""Static third order of the conversion, from the readings that benches/conversion.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.metrics import read_columns  # noqa: E402

PAIRS = 9
READINGS = 12
HELD = 1
RESIDUE = 11
SMALL_PAIRS = 5  # pairs 4 to 0 set the LSB at the top plates, 31 units near the trip point
FULL_SCALE_V = 1.0  # differential amplitude of a full-scale sine
LEVELS = 13


def signs(decisions):
    """+1 for a decision of 1 on each of pairs 8 to 0, -1 for 0, from the deck's decision word."""
    word = int(round(decisions))
    if not 0 <= word < 2**PAIRS:
        raise ValueError(f"decision word {decisions} is outside 0 to {2**PAIRS - 1}")
    return np.array([1 if word >> pair & 1 else -1 for pair in range(PAIRS - 1, -1, -1)])


def steps(readings):
    """Top-plate step of each pair, 8 to 0: the reading before it switches less the one after."""
    before = np.concatenate(([readings[2]], readings[3:RESIDUE]))
    after = readings[3:RESIDUE + 1]
    return before - after


def lsb_volts(rows):
    """Mean size of one unit at the top plates, from the steps of the small pairs of every level."""
    units = sum(2**pair for pair in range(SMALL_PAIRS))
    sizes = []
    for row in rows:
        small = steps(row[2:])[-SMALL_PAIRS:]
        expected = signs(row[1])[-SMALL_PAIRS:]
        if np.any(np.sign(small) != expected):
            raise ValueError(f"level {row[0]} V: a small step went against its decision")
        sizes.append(np.sum(np.abs(small)) / units)
    return float(np.mean(sizes))


def unquantized_codes(rows, lsb):
    """Decisions 9 to 1 with nominal weights plus the residue, in LSB from mid-scale."""
    weights = 2.0 ** np.arange(PAIRS - 1, -1, -1)
    return np.array([np.dot(signs(row[1]), weights) + row[2 + RESIDUE] / lsb for row in rows])


def cubic_fit(levels, values, largest=None):
    """Least-squares cubic in the level, and the rms residual.

    With the decisions of pair 8 given, its weight error is fitted as well. That error is a step at
    mid-scale, which a cubic alone takes in as a third order of the same size as the one we look for
    (0.1 LSB gives about 5e-4 per V^2 over these levels). Returns the cubic's coefficients from the
    third order down, pair 8's error if fitted, and the residual.
    """
    columns = [levels**3, levels**2, levels, np.ones_like(levels)]
    if largest is not None:
        columns.append(largest)
    terms = np.column_stack(columns)
    solution = np.linalg.lstsq(terms, values, rcond=None)[0]
    residual = values - terms @ solution
    return solution, float(np.sqrt(np.mean(residual**2)))


def hd3_dbc(third_per_v2, amplitude=FULL_SCALE_V):
    """Third harmonic of a sine through y = x + a3 x^3, against the fundamental."""
    harmonic = abs(third_per_v2) * amplitude**2 / 4
    fundamental = abs(1 + 3 * third_per_v2 * amplitude**2 / 4)
    return 20 * np.log10(max(harmonic, 1e-12) / fundamental)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "conversion.txt"
    if not path.is_file():
        sys.exit(f"conversion_post: {path} is missing, so the deck did not finish")
    try:
        rows = read_columns(path, 2 + READINGS)
        if len(rows) != LEVELS:
            raise ValueError(f"{path} holds {len(rows)} levels, {LEVELS} wanted")
        rows = rows[np.argsort(rows[:, 0])]
        lsb = lsb_volts(rows)
    except (OSError, ValueError) as error:
        sys.exit(f"conversion_post: {error}")
    levels = rows[:, 0]
    held = rows[:, 2 + HELD] / lsb
    codes = unquantized_codes(rows, lsb)
    # Pair 5 moves between the first reading and the held one. The first strobe's kick is read
    # before its reset edge, so it is not all left at the end of the conversion.
    release = (rows[:, 2 + HELD] - rows[:, 2]) / lsb
    strobe = (rows[:, 4] - rows[:, 2 + HELD]) / lsb

    largest = np.array([signs(row[1])[0] for row in rows])
    nominal, rms = cubic_fit(levels, codes)
    weight_free, free_rms = cubic_fit(levels, codes, largest)
    sampled, held_rms = cubic_fit(levels, held)
    gain = sampled[2]
    conversion = cubic_fit(levels, codes - held)[0]
    free_conversion = cubic_fit(levels, codes - held, largest)[0]
    third = nominal[0] / nominal[2]
    free_third = weight_free[0] / weight_free[2]
    held_third = sampled[0] / gain

    for level, code, sample, moved, kick in zip(levels, codes, held, release, strobe):
        print(f"level {level:+.3f} V: code {code:+9.3f}, held {sample:+9.3f}, pair 5 {moved:+8.3f}, "
              f"first strobe {kick:+7.3f} LSB")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"gain_lsb_per_v = {np.polyfit(levels, codes, 1)[0]:.3f}")
    print(f"third_order_per_v2 = {third:.4e}")
    print(f"hd3_dbc = {hd3_dbc(third):.2f}")
    print(f"cubic_rms_lsb = {rms:.4f}")
    print(f"pair8_error_lsb = {weight_free[4]:.4f}")
    print(f"weight_free_third_order_per_v2 = {free_third:.4e}")
    print(f"weight_free_hd3_dbc = {hd3_dbc(free_third):.2f}")
    print(f"weight_free_cubic_rms_lsb = {free_rms:.4f}")
    print(f"held_third_order_per_v2 = {held_third:.4e}")
    print(f"held_hd3_dbc = {hd3_dbc(held_third):.2f}")
    print(f"held_cubic_rms_lsb = {held_rms:.4f}")
    print(f"conversion_third_order_per_v2 = {conversion[0] / gain:.4e}")
    print(f"weight_free_conversion_third_order_per_v2 = {free_conversion[0] / gain:.4e}")
    print(f"release_third_order_per_v2 = {cubic_fit(levels, release)[0][0] / gain:.4e}")


if __name__ == "__main__":
    main()
