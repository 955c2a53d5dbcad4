"""Comparator trip point and capacitor steps on synthetic records with known answers."""

import numpy as np
import pytest

from benches import dac_mismatch_post
from benches import weights as weights_bench
from model import comparator, dac

VDD = 1.2
PERIOD = 38.46e-9


def comparator_record(trip, strobes=32, start=-4e-3, step=0.25e-3):
    """Strobes at 26 MHz on a ramp that rises step a strobe; the flip-flop output follows the sign against trip."""
    time = np.arange(0, (strobes + 1) * PERIOD, 0.1e-9)
    ramp = start + step * np.floor(time / PERIOD + 0.5)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    decided = np.zeros_like(time)
    for index in range(strobes):
        at = (index + 0.5) * PERIOD + 1e-9
        decided[time >= at] = VDD if start + step * index > trip else 0.0
    return np.column_stack([time, 0.5 + ramp / 2, 0.5 - ramp / 2, clock, decided])


@pytest.mark.parametrize("trip", [-1.3e-3, 0.6e-3])
def test_trip_point_of_a_known_offset(trip):
    found, flips = comparator.trip_point(comparator_record(trip), VDD)
    assert found == pytest.approx(trip, abs=0.13e-3)
    assert flips == 1


def test_trip_point_outside_the_ramp_fails():
    with pytest.raises(ValueError, match="outside its span"):
        comparator.trip_point(comparator_record(10e-3), VDD)


def dac_record(p_steps, n_steps):
    """Top plates that move by each capacitor's step while its control is high, largest first."""
    time = np.arange(0, 840e-9, 0.2e-9)
    topp = np.full_like(time, 0.5)
    topn = np.full_like(time, 0.5)
    controls = []
    for order, capacitor in enumerate(range(8, -1, -1)):
        high = (time >= 120e-9 + order * 80e-9) & (time < 160e-9 + order * 80e-9)
        topp += np.where(high, p_steps[capacitor], 0.0)
        topn -= np.where(high, n_steps[capacitor], 0.0)
        controls.append(np.where(high, VDD, 0.0))
    return np.column_stack([time, topp, topn] + controls)


def test_steps_of_a_known_array():
    p_steps = dac.UNITS * 0.5 / 512
    n_steps = dac.UNITS * 0.5 / 520
    n_steps[3] *= 1.02
    by_side = dac.steps(dac_record(p_steps, n_steps), VDD / 2)
    assert by_side[0] == pytest.approx(p_steps, rel=1e-6)
    assert by_side[1] == pytest.approx(n_steps, rel=1e-6)
    weights = dac.normalised_weights(by_side[1])
    assert weights[3] / weights[2] == pytest.approx(2.04, rel=1e-6)


def test_a_missing_step_fails():
    record = dac_record(dac.UNITS * 1e-3, dac.UNITS * 1e-3)
    record[:, 3 + 4] = 0.0
    with pytest.raises(ValueError, match="capacitor 4"):
        dac.steps(record, VDD / 2)


def trip_record(p_weights, n_weights, volts_per_unit=(0.5 / 530, 0.5 / 528), dummies=(1.0, 1.0), drift=0.0):
    """Top plates of the trip deck: phase P of capacitor k moves the P plate by its difference and
    the N plate by minus its dummy, phase N the other way round; phases P8, N8, ... N0, 20 ns each."""
    sample = np.arange(3701)
    time = sample * 0.1e-9
    plates = [np.full_like(time, 0.5) + drift * time, np.full_like(time, 0.5) - drift * time]
    marks = np.zeros((2, 9, time.size))
    for half, weights in enumerate((p_weights, n_weights)):
        below = np.cumsum(np.r_[dummies[half], weights])[:-1]
        for order, capacitor in enumerate(range(8, -1, -1)):
            start = 100 + (2 * order + half) * 200
            high = (sample >= start) & (sample < start + 100)
            marks[half, order] = np.where(high, 1.0, 0.0)
            sign = 1 if half == 0 else -1
            plates[half] += np.where(high, sign * volts_per_unit[half] * (weights[capacitor] - below[capacitor]), 0.0)
            other = 1 - half
            plates[other] -= np.where(high, sign * volts_per_unit[other] * dummies[other], 0.0)
    return np.column_stack([time, *plates, *marks[0], *marks[1]])


def test_trip_steps_of_a_known_array():
    p_weights = dac.UNITS.astype(float)
    p_weights[8], p_weights[4] = 255.94, 16.03
    n_weights = dac.UNITS.astype(float)
    n_weights[7] = 128.05
    own, dummy = dac.trip_steps(trip_record(p_weights, n_weights, dummies=(0.99, 1.01), drift=1e3), 0.5)
    assert dummy == pytest.approx([0.99 * 0.5 / 530, 1.01 * 0.5 / 528], rel=1e-6)
    p_read = dac.trip_weights(own[0], dummy[0])
    n_read = dac.trip_weights(own[1], dummy[1])
    assert p_read == pytest.approx(p_weights * 511 / p_weights.sum(), abs=1e-6)
    assert n_read == pytest.approx(n_weights * 511 / n_weights.sum(), abs=1e-6)
    # normalised to 511, so capacitor 8 gets back half of the array's net shortfall of 0.03
    assert p_read[8] - 256 == pytest.approx(-0.06 + 0.03 * 256 / 511, abs=1e-4)


def test_a_missing_trip_phase_fails():
    record = trip_record(dac.UNITS, dac.UNITS)
    record[:, 3 + 9 + 2] = 0.0
    with pytest.raises(ValueError, match="phase N6"):
        dac.trip_steps(record, 0.5)
    with pytest.raises(ValueError, match="columns"):
        dac.trip_steps(record[:, :12], 0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_weight_error_of_either_half(order):
    halves = [dac.UNITS + 0.0, dac.UNITS + 0.0]
    halves[order[0]][8] -= 0.015
    halves[order[1]][3] += 0.012
    assert weights_bench.largest_error(halves) == pytest.approx((0.015, "PN"[order[0]], 8))


@pytest.mark.parametrize("halves", [[dac.UNITS], [dac.UNITS, np.r_[dac.UNITS[:8], np.nan]]])
def test_largest_weight_error_needs_two_whole_halves(halves):
    with pytest.raises(ValueError):
        weights_bench.largest_error(halves)


# unit sigma and code error of the dac_mismatch bench

WIRING = np.array([0.0, 0.0, 0.0, -0.03, 0.0, 0.0, 0.0, 0.0, 0.05])  # LSB, shared by every seed


def seed_records(rng, sigma, scale=0.5 / 530):
    """Records of one seed and of the same array without mismatch, each unit drawn with sigma."""
    nominal = (dac.UNITS + WIRING) * scale
    sides = [nominal * (1 + rng.normal(0, sigma, dac.BITS - 1) / np.sqrt(dac.UNITS)) for _ in range(2)]
    return dac_record(*sides), dac_record(nominal, nominal)


def test_unit_sigma_of_known_seeds():
    rng = np.random.default_rng(7)
    fitted = [dac_mismatch_post.figures(*seed_records(rng, 0.006), VDD)["unit_sigma_pct"] for _ in range(400)]
    assert np.mean(fitted) == pytest.approx(0.6, rel=0.05)


def test_wiring_errors_reach_the_code_error_but_not_the_unit_sigma():
    nominal = (dac.UNITS + WIRING) * 0.5 / 530
    result = dac_mismatch_post.figures(dac_record(nominal, nominal), dac_record(nominal, nominal), VDD)
    assert result["unit_sigma_pct"] == pytest.approx(0.0, abs=1e-6)
    expected = dac.sine_rms_error_lsb(dac.normalised_weights(nominal))
    assert expected > 0.01
    assert result["rms_error_lsb"] == pytest.approx(expected, rel=1e-3)


def test_a_garbled_nominal_record_fails(tmp_path, monkeypatch, capsys):
    record, nominal = seed_records(np.random.default_rng(3), 0.006)
    np.savetxt(tmp_path / "dac_mismatch.txt", record)
    np.savetxt(tmp_path / "dac_nominal.txt", nominal[:, :7])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="dac_nominal.txt"):
        dac_mismatch_post.main()
    (tmp_path / "dac_nominal.txt").unlink()
    with pytest.raises(SystemExit, match="dac_nominal.txt"):
        dac_mismatch_post.main()
    np.savetxt(tmp_path / "dac_nominal.txt", nominal)
    dac_mismatch_post.main()
    assert "unit_sigma_pct = " in capsys.readouterr().out
