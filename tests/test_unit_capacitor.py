import dataclasses
import json

import numpy as np
import pytest

from model import converter
from sizing import unit_capacitor

SEEDS = (1, 2, 3)


def ideal_run(errors=None):
    errors = np.zeros((len(SEEDS), 9)) if errors is None else np.asarray(errors, dtype=float)
    return unit_capacitor.Run(converter.ideal_parameters(), SEEDS, errors, np.zeros(len(SEEDS)))


def heavy_msb_errors(units=0.5):
    errors = np.zeros((len(SEEDS), 9))
    errors[:, 8] = units
    return errors


# error scale

def test_errors_halve_at_twice_the_side():
    assert unit_capacitor.error_scale(3.2, 1.6) == pytest.approx(0.5)
    assert unit_capacitor.error_scale(1.6, 1.6) == pytest.approx(1.0)


@pytest.mark.parametrize("side", [0.0, -1.6, float("nan")])
def test_side_must_be_a_positive_length(side):
    with pytest.raises(ValueError):
        unit_capacitor.error_scale(side, 1.6)


def test_nominal_weights_are_powers_of_two():
    measured = dataclasses.replace(converter.ideal_parameters(), bit_weights_units=tuple(2.0 ** np.arange(9) + 0.1))
    assert unit_capacitor.nominal(measured).bit_weights_units == tuple(2.0 ** np.arange(9))


# sampler

def test_sampler_hd3_of_a_known_third_order():
    # a3 A**3 / 4 against the tone of 1 V: 4e-4 gives 1e-4, so -80 dBc; twice that is 6 dB up
    parameters = dataclasses.replace(converter.ideal_parameters(), third_order_per_v2=4e-4)
    assert unit_capacitor.sampler_hd3_dbc(parameters) == pytest.approx(-80.0, abs=0.01)
    doubled = dataclasses.replace(parameters, third_order_per_v2=8e-4)
    assert unit_capacitor.sampler_hd3_dbc(doubled) == pytest.approx(-74.0, abs=0.02)


def test_sampler_held_at_scales_both_orders_together():
    fitted = dataclasses.replace(converter.ideal_parameters(), second_order_per_v=-5e-6, third_order_per_v2=-7e-4)
    held = unit_capacitor.sampler_held_at(fitted, -80.0)
    assert unit_capacitor.sampler_hd3_dbc(held) == pytest.approx(-80.0, abs=1e-3)
    assert held.third_order_per_v2 == pytest.approx(-4.0e-4, rel=0.01)
    assert held.second_order_per_v / held.third_order_per_v2 == pytest.approx(5e-6 / 7e-4)


def test_sampler_without_third_order_cannot_be_held():
    with pytest.raises(ValueError):
        unit_capacitor.sampler_held_at(converter.ideal_parameters(), -80.0)


# tone over seeds

def test_ideal_converter_gives_the_quantizer_spurs():
    sndr, sfdr = unit_capacitor.tone_figures(converter.ideal_parameters(), 1)
    assert sndr == pytest.approx(61.49, abs=0.05)
    assert sfdr == pytest.approx(78.62, abs=0.05)


def test_weight_errors_shrink_with_the_side():
    # half an LSB on capacitor 8 at 1.6 um brings the SFDR down to about 68 dBc
    at_present = unit_capacitor.worst_at_side(ideal_run(heavy_msb_errors()), 1.6, 1.6)
    assert at_present[1] == pytest.approx(68.16, abs=0.1)
    assert unit_capacitor.worst_at_side(ideal_run(heavy_msb_errors()), 3.2, 1.6) == \
        pytest.approx(unit_capacitor.worst_at_side(ideal_run(heavy_msb_errors(0.25)), 1.6, 1.6))


def test_worst_at_side_starts_from_nominal_weights():
    run = ideal_run()
    skewed = dataclasses.replace(run.parameters, bit_weights_units=tuple(2.0 ** np.arange(9) + np.eye(9)[8] * 0.5))
    assert unit_capacitor.worst_at_side(dataclasses.replace(run, parameters=skewed), 1.6, 1.6) == \
        pytest.approx(unit_capacitor.worst_at_side(run, 1.6, 1.6))


def test_sampler_at_minus_80_costs_sfdr():
    fitted = dataclasses.replace(converter.ideal_parameters(), third_order_per_v2=-7e-4)
    run = dataclasses.replace(ideal_run(), parameters=fitted)
    _, as_fitted = unit_capacitor.worst_at_side(run, 1.6, 1.6)
    _, held = unit_capacitor.worst_at_side(run, 1.6, 1.6, -80.0)
    assert as_fitted < held < 78.62


# choice of side

def test_smallest_side_meeting_the_target_everywhere():
    table = {1.6: {"fast": 72.0, "slow": 74.0}, 1.7: {"fast": 73.1, "slow": 72.9},
             1.8: {"fast": 73.0, "slow": 73.5}, 1.9: {"fast": 73.2, "slow": 74.0}}
    assert unit_capacitor.smallest_side(table, 73.0) == 1.8


def test_smallest_side_skips_a_pass_that_a_larger_side_misses():
    table = {1.6: {"fast": 73.5}, 1.7: {"fast": 72.5}, 1.8: {"fast": 73.2}}
    assert unit_capacitor.smallest_side(table, 73.0) == 1.8
    assert unit_capacitor.smallest_side({1.6: {"fast": 70.0}}, 73.0) is None


# records

def write_record(path, **changes):
    record = {
        "parameters": dataclasses.asdict(converter.ideal_parameters()),
        "seeds": list(SEEDS),
        "weight_errors_units": np.zeros((len(SEEDS), 9)).tolist(),
        "comparator_offsets_v": [0.0] * len(SEEDS),
    } | changes
    path.write_text(json.dumps(record))
    return path


def test_load_run_reads_a_model_record(tmp_path):
    run = unit_capacitor.load_run(write_record(tmp_path / "model.json"))
    assert run.seeds == SEEDS
    assert run.weight_errors.shape == (3, 9)
    assert run.parameters == converter.ideal_parameters()


@pytest.mark.parametrize("changes", [
    {"seeds": [1, 2]},
    {"weight_errors_units": [[0.0] * 8] * 3},
    {"comparator_offsets_v": "none"},
    {"parameters": {"gain": 1.0}},
])
def test_load_run_refuses_a_garbled_record(tmp_path, changes):
    with pytest.raises(ValueError):
        unit_capacitor.load_run(write_record(tmp_path / "model.json", **changes))


def test_load_run_refuses_a_missing_record(tmp_path):
    with pytest.raises(ValueError):
        unit_capacitor.load_run(tmp_path / "model.json")
