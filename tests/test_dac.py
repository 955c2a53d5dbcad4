"""Capacitor weights and the code error that they give: known answers, both orders, bad inputs."""

import numpy as np
import pytest

from model import dac


def test_ideal_weights_give_no_error():
    assert dac.sine_rms_error_lsb(dac.UNITS) == pytest.approx(0, abs=1e-9)


def test_error_of_the_smallest_capacitor():
    # capacitor 0 off by 0.1 LSB flips sign with decision 1, which a best-fit line cannot take out
    weights = dac.UNITS.astype(float)
    weights[0] += 0.1
    assert dac.sine_rms_error_lsb(weights) == pytest.approx(0.1, rel=0.02)


def test_errors_of_two_capacitors_add_in_power():
    weights = dac.UNITS.astype(float)
    weights[0] += 0.1
    weights[2] -= 0.2
    assert dac.sine_rms_error_lsb(weights) == pytest.approx(np.hypot(0.1, 0.2), rel=0.03)


def test_transition_error_follows_the_decisions():
    # capacitor 8 is 1 LSB heavy: codes with decision 9 set are 1 LSB high, the others 1 LSB low
    weights = dac.UNITS.astype(float)
    weights[8] += 1
    assert list(dac.transition_error_lsb(weights, [0, 511, 512, 1023])) == [-1, -1, 1, 1]
    # capacitor 0 follows decision 1, the second bit of the code
    weights = dac.UNITS.astype(float)
    weights[0] -= 0.5
    assert list(dac.transition_error_lsb(weights, [0, 1, 2, 3])) == [0.5, 0.5, -0.5, -0.5]


def test_normalised_weights_sum_to_the_array():
    steps = dac.UNITS * 1.7e-3
    steps[3] *= 1.01
    weights = dac.normalised_weights(steps)
    assert weights.sum() == pytest.approx(511)
    assert weights[3] / weights[2] == pytest.approx(2 * 1.01)


@pytest.mark.parametrize("steps", [np.ones(8), np.r_[np.ones(8), -1.0], np.r_[np.ones(8), np.nan]])
def test_bad_steps_fail(steps):
    with pytest.raises(ValueError):
        dac.normalised_weights(steps)


def test_unit_sigma_of_known_arrays():
    # draw every unit with 0.625% sigma, normalise as the bench does, and recover the sigma
    random = np.random.default_rng(5)
    sides = []
    for _ in range(400):
        units = 1 + 0.00625 * random.standard_normal(511)
        sizes = np.array([units[2 ** k - 1:2 ** (k + 1) - 1].sum() for k in range(9)])
        sides.append(dac.normalised_weights(sizes))
    assert dac.unit_sigma(sides) == pytest.approx(0.00625, rel=0.05)
    # twice the sigma must show as twice
    doubled = [dac.UNITS + 2 * (side - dac.UNITS) for side in sides]
    assert dac.unit_sigma(doubled) == pytest.approx(0.0125, rel=0.05)
    # the average of two independent halves has half the variance, which sides=2 takes back
    averaged = [(sides[index] + sides[index + 1]) / 2 for index in range(0, len(sides), 2)]
    assert dac.unit_sigma(averaged, sides=2) == pytest.approx(0.00625, rel=0.07)


def test_unit_sigma_needs_rows_of_nine():
    with pytest.raises(ValueError):
        dac.unit_sigma(np.ones(9))


def trip_differences(weights, dummy, volts_per_unit):
    below = np.cumsum(np.r_[dummy, weights])[:-1]
    return volts_per_unit * (np.asarray(weights) - below), volts_per_unit * dummy


def test_trip_weights_of_a_known_array():
    weights = dac.UNITS.astype(float)
    weights[8], weights[3], weights[0] = 255.95, 8.03, 0.99
    weights *= 511 / weights.sum()
    differences, dummy = trip_differences(weights, 0.993, 0.5 / 530)
    assert dac.trip_weights(differences, dummy) == pytest.approx(weights, abs=1e-9)
    # capacitor 8 alone differs from the rest by about -0.07 units of 512
    assert differences[8] / dummy == pytest.approx(-0.07, abs=0.01)


def test_trip_weights_take_the_unit_from_the_dummy():
    # the same differences read with a dummy twice as large are half as many units
    differences, dummy = trip_differences(dac.UNITS + 0.01, 1.0, 1e-3)
    small = dac.trip_weights(differences, dummy) - dac.UNITS
    large = dac.trip_weights(differences, 2 * dummy) - dac.UNITS
    assert np.abs(large).max() == pytest.approx(np.abs(small).max() / 2, rel=0.01)


@pytest.mark.parametrize("differences, dummy", [
    (np.zeros(8), 1e-3),
    (np.r_[np.zeros(8), np.nan], 1e-3),
    (np.zeros(9), 0.0),
    (np.zeros(9), np.nan),
    # a half whose capacitor k stepped with the smaller ones moves its plates by twice the capacitor
    (-2 * dac.UNITS * 1e-3, 1e-3),
])
def test_bad_trip_differences_fail(differences, dummy):
    with pytest.raises(ValueError):
        dac.trip_weights(differences, dummy)


def test_trip_weights_of_swapped_capacitors():
    # capacitors 3 and 4 on each other's controls read as they are wired, which the model's DNL must see
    weights = dac.UNITS.astype(float)
    weights[3], weights[4] = 16.0, 8.0
    differences, dummy = trip_differences(weights, 1.0, 1e-3)
    assert dac.trip_weights(differences, dummy) == pytest.approx(weights)
