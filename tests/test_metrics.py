import numpy as np
import pytest

from model import metrics

LENGTH = 64
TONE = 31


def tone(amplitude=1.0, bin_=TONE, phase=0.3, length=LENGTH):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_ * n / length + phase)


def test_thd_of_known_harmonics():
    # HD2 of 1e-3 and HD3 of 2e-3: THD is 10 log10(1e-6 + 4e-6)
    record = tone() + tone(1e-3, (2 * TONE) % LENGTH) + tone(2e-3, (3 * TONE) % LENGTH)
    assert metrics.thd_dbc(record, TONE) == pytest.approx(10 * np.log10(5e-6), abs=0.01)


def test_thd_doubles_with_twice_the_harmonic():
    small = metrics.thd_dbc(tone() + tone(1e-3, 2), TONE)
    large = metrics.thd_dbc(tone() + tone(2e-3, 2), TONE)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.01)


def test_harmonics_fold_about_nyquist():
    # 31 * 2 = 62 folds to bin 2, 31 * 3 = 93 folds to bin 29
    assert metrics.harmonic_bins(31, 64, 3) == [2, 29]


def test_sndr_and_sfdr_of_a_known_spur():
    record = tone() + tone(1e-2, 7)
    assert metrics.sndr_db(record, TONE) == pytest.approx(40.0, abs=0.01)
    assert metrics.sfdr_dbc(record, TONE) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("bins", [(5, 11), (11, 5)])
def test_sfdr_takes_the_larger_spur_in_either_order(bins):
    record = tone() + tone(3e-3, bins[0]) + tone(1e-3, bins[1])
    assert metrics.sfdr_dbc(record, TONE) == pytest.approx(-20 * np.log10(3e-3), abs=0.01)


def test_ramp_error_after_gain_and_offset():
    # least squares through (-1, 0), (0, 1.9), (1, 2) leaves residuals -0.3, 0.6, -0.3
    assert metrics.ramp_error_lsb([-1, 0, 1], [0, 1.9, 2]) == pytest.approx(0.6, abs=1e-9)


def test_ramp_error_ignores_gain_offset_and_sign():
    inputs = np.linspace(-1, 1, 11)
    assert metrics.ramp_error_lsb(inputs, 512 + 470 * inputs) == pytest.approx(0, abs=1e-9)
    assert metrics.ramp_error_lsb(inputs, 512 - 470 * inputs) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_error_takes_the_larger_of_unequal_errors(sign):
    # errors with zero sum and zero first moment leave the fitted line where it was
    inputs = np.linspace(-1, 1, 21)
    errors = np.zeros_like(inputs)
    errors[[3, 17]] = 2.0 * sign
    errors[[5, 8, 12, 15]] = -1.0 * sign
    assert metrics.ramp_error_lsb(inputs, 512 + 470 * inputs + errors) == pytest.approx(2.0, abs=1e-9)
    assert metrics.ramp_error_lsb(inputs, 512 + 470 * inputs - errors / 2) == pytest.approx(1.0, abs=1e-9)


def test_ideal_codes_are_offset_binary():
    lsb = 2.0 / 1024
    codes = metrics.ideal_codes([-1.0, -lsb / 2, 0.0, lsb * 1.5, 0.99999], 1.0)
    assert list(codes) == [0, 511, 512, 513, 1023]


@pytest.mark.parametrize("record", [[1.0, float("nan")] * 32, [[1.0, 2.0]] * 32, [1.0] * 4])
def test_garbled_records_fail(record):
    with pytest.raises(ValueError):
        metrics.thd_dbc(record, 1)


def test_tone_bin_outside_fails():
    with pytest.raises(ValueError):
        metrics.thd_dbc(tone(), 40)


def test_ramp_lengths_must_agree():
    with pytest.raises(ValueError):
        metrics.ramp_error_lsb([0, 1, 2], [0, 1])


def test_read_columns_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1\n1 2.5e-3\n")
    assert metrics.read_columns(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(ValueError):
        metrics.read_columns(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text("0\n")
    with pytest.raises(ValueError):
        metrics.read_columns(short, 2)
    with pytest.raises(OSError):
        metrics.read_columns(tmp_path / "missing.txt", 2)


@pytest.mark.parametrize("second, third", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_each_harmonic_in_its_own_bin(second, third):
    n = np.arange(16)
    phase = 2 * np.pi * 7 * n / 16 + 0.2
    record = np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)
    assert metrics.harmonic_dbc(record, 7, 2) == pytest.approx(20 * np.log10(second), abs=1e-6)
    assert metrics.harmonic_dbc(record, 7, 3) == pytest.approx(20 * np.log10(third), abs=1e-6)


def test_harmonic_on_the_tone_fails():
    with pytest.raises(ValueError):
        metrics.harmonic_dbc(tone(length=16, bin_=4), 4, 4)


def test_fitted_difference_takes_out_gain_and_offset():
    reference = np.linspace(-1, 1, 50)
    wiggle = 0.01 * np.cos(3 * np.pi * reference)
    assert metrics.fitted_difference_rms(reference, 2 * reference + 5) == pytest.approx(0, abs=1e-12)
    values = 2 * reference + 5 + wiggle
    gain, offset = np.polyfit(reference, values, 1)
    expected = np.sqrt(np.mean((values - gain * reference - offset) ** 2))
    assert metrics.fitted_difference_rms(reference, values) == pytest.approx(expected, rel=1e-9)
    assert expected > 0.005


def test_sine_fit_leaves_the_harmonic():
    instants = (np.arange(16) * 13 + 5) * 38.46e-9
    frequency = 7 / (16 * 13 * 38.46e-9)
    phase = 2 * np.pi * frequency * instants
    values = 300 * np.sin(phase + 0.4) + 512 + 0.8 * np.sin(3 * phase)
    assert metrics.sine_fit_rms(instants, values, frequency) == pytest.approx(0.8 / np.sqrt(2), rel=1e-6)
    assert metrics.sine_fit_rms(instants, values, 2 * frequency) > 100


@pytest.mark.parametrize("function, arguments", [
    (metrics.fitted_difference_rms, ([1.0, 2.0, 3.0], [1.0, 2.0])),
    (metrics.fitted_difference_rms, ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])),
    (metrics.sine_fit_rms, ([0.0, 1.0, 2.0, np.nan], [1.0, 2.0, 3.0, 4.0], 1.0)),
    (metrics.sine_fit_rms, ([0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0], 0.0)),
])
def test_garbled_fits_fail(function, arguments):
    with pytest.raises(ValueError):
        function(*arguments)
