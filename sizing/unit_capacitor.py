#!/usr/bin/env python3
"""Model SFDR and SNDR near Nyquist against the side of the square unit capacitor: make unit_capacitor."""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from model import converter, linearity, metrics  # noqa: E402

SIDE_STEP_UM = 0.1
SAMPLER_HD3_DBC = -80.0
TARGET_SFDR_DBC = 73.0
CORNERS = ("fast_hot", "fast", "typical", "slow", "slow_cold")


@dataclasses.dataclass(frozen=True)
class Run:
    parameters: converter.Parameters
    seeds: tuple
    weight_errors: np.ndarray  # a row of bit-weight errors in units for each seed
    offsets_v: np.ndarray  # comparator offset of each seed


def load_run(path):
    """The parameters, seeds, weight errors and comparator offsets that the model bench wrote at one corner."""
    try:
        record = json.loads(Path(path).read_text())
        parameters = converter.Parameters(**record["parameters"])
        seeds = tuple(int(seed) for seed in record["seeds"])
        errors = np.array(record["weight_errors_units"], dtype=float)
        offsets = np.array(record["comparator_offsets_v"], dtype=float)
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a model bench record ({error})") from None
    if not seeds or errors.shape != (len(seeds), converter.BITS - 1) or offsets.shape != (len(seeds),):
        raise ValueError(f"{path}: {len(seeds)} seeds against weight errors {errors.shape} and offsets {offsets.shape}")
    return Run(parameters, seeds, errors, offsets)


def error_scale(side_um, recorded_um):
    """Kit sigma goes as one over the root of the area, so as one over the side of a square unit.

    recorded_um is the unit side of the array whose mismatch runs gave the weight errors.
    """
    for length in (side_um, recorded_um):
        if not np.isfinite(length) or length <= 0:
            raise ValueError(f"a unit side must be a positive length, got {length}")
    return recorded_um / side_um


def nominal(parameters):
    return dataclasses.replace(parameters, bit_weights_units=tuple(2.0 ** np.arange(converter.BITS - 1)))


def sampler_hd3_dbc(parameters):
    """Third harmonic of the sampling nonlinearity alone, on the model bench's tone."""
    return metrics.harmonic_dbc(converter.sampled_v(*model_bench.tone(), parameters), model_bench.TONE_BIN, 3)


def sampler_held_at(parameters, hd3_dbc):
    """The second and third order scaled together until the sampler's own HD3 is hd3_dbc."""
    if parameters.third_order_per_v2 == 0:
        raise ValueError("the sampler has no third order to scale")
    held = parameters
    for _ in range(4):
        scale = 10 ** ((hd3_dbc - sampler_hd3_dbc(held)) / 20)
        held = dataclasses.replace(held, second_order_per_v=held.second_order_per_v * scale,
                                   third_order_per_v2=held.third_order_per_v2 * scale)
    return held


def tone_figures(parameters, seed):
    """SNDR and SFDR of one seed; the tone draws first from the seed, as in the model bench."""
    codes = converter.convert(*model_bench.tone(), parameters, np.random.default_rng(seed))
    return metrics.sndr_db(codes, model_bench.TONE_BIN), metrics.sfdr_dbc(codes, model_bench.TONE_BIN)


def worst_at_side(run, side_um, recorded_um, sampler_dbc=None):
    """Worst SNDR and SFDR over the run's seeds, nominal weights with the seeds' errors scaled to the side.

    sampler_dbc=None keeps the sampler's terms as fitted at the corner.
    """
    base = nominal(run.parameters)
    if sampler_dbc is not None:
        base = sampler_held_at(base, sampler_dbc)
    scale = error_scale(side_um, recorded_um)
    figures = [tone_figures(model_bench.seeded_parameters(base, scale * errors, offset), seed)
               for seed, errors, offset in zip(run.seeds, run.weight_errors, run.offsets_v)]
    sndr, sfdr = np.array(figures).T
    return linearity.worst_seed(sndr, "min")[0], linearity.worst_seed(sfdr, "min")[0]


def smallest_side(sfdr_by_side, target_dbc=TARGET_SFDR_DBC):
    """Smallest side whose worst SFDR meets the target at every corner, and at every larger side tried."""
    sides = sorted(sfdr_by_side)
    passing = [side for index, side in enumerate(sides)
               if all(min(sfdr_by_side[later].values()) >= target_dbc for later in sides[index:])]
    return passing[0] if passing else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=ROOT / "build" / "signoff" / "sar_adc" / "spec" / "model",
                        type=Path, help="a folder holding CORNER/model.json from the model bench")
    parser.add_argument("--recorded-side", required=True, type=float,
                        help="unit side of the array whose model runs are read, um")
    parser.add_argument("--largest", type=float, help="largest side tried, um (default 1.4 um above the recorded side)")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    arguments = parser.parse_args()

    try:
        runs = {corner: load_run(arguments.runs / corner / "model.json") for corner in arguments.corners}
    except ValueError as error:
        sys.exit(f"unit_capacitor: {error}")
    for corner, run in runs.items():
        measured = sampler_hd3_dbc(run.parameters)
        print(f"{corner}: sampler HD3 {measured:.1f} dBc as fitted")

    recorded = arguments.recorded_side
    largest = arguments.largest if arguments.largest is not None else recorded + 1.4
    steps = int(round((largest - recorded) / SIDE_STEP_UM))
    sides = [round(recorded + step * SIDE_STEP_UM, 1) for step in range(steps + 1)]
    held, fitted = {}, {}
    print("side_um sampler    " + " ".join(f"{corner:>15s}" for corner in runs) + "   (worst SFDR dBc / SNDR dB)")
    for side in sides:
        for label, sampler, table in (("-80 dBc", SAMPLER_HD3_DBC, held), ("fitted", None, fitted)):
            table[side] = {corner: worst_at_side(run, side, recorded, sampler) for corner, run in runs.items()}
            cells = " ".join(f"{sfdr:7.2f} /{sndr:6.2f}" for sndr, sfdr in table[side].values())
            print(f"{side:7.1f} {label:9s} {cells}")

    choice = smallest_side({side: {corner: sfdr for corner, (_, sfdr) in row.items()} for side, row in held.items()})
    if choice is None:
        print(f"no side up to {sides[-1]} um meets {TARGET_SFDR_DBC} dBc at every corner with the sampler at "
              f"{SAMPLER_HD3_DBC} dBc")
        return
    print(f"smallest unit = {choice:.1f} um")
    for label, table in (("sampler at -80 dBc", held), ("sampler as fitted", fitted)):
        sndr = min(value for value, _ in table[choice].values())
        sfdr = min(value for _, value in table[choice].values())
        print(f"at {choice:.1f} um, {label}: worst SFDR {sfdr:.2f} dBc, worst SNDR {sndr:.2f} dB")


if __name__ == "__main__":
    main()
