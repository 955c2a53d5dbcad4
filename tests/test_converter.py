import dataclasses

import numpy as np
import pytest

from model import converter, linearity, metrics

IDEAL = converter.ideal_parameters()
LSB = converter.input_lsb_v(IDEAL)
TOP_PLATE_LSB = IDEAL.reference_v / 512


def with_(**changes):
    return dataclasses.replace(IDEAL, **changes)


def codes_of(inputs, parameters=IDEAL, slopes=None, rng=None):
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    slopes = np.zeros_like(inputs) if slopes is None else np.atleast_1d(slopes)
    return converter.convert(inputs, slopes, parameters, rng)


def code_of(value, parameters=IDEAL, slope=0.0):
    return int(codes_of([value], parameters, [slope])[0])


def test_input_lsb_of_the_ideal_converter():
    # 512 units less the 32 of the margin capacitor
    assert LSB == pytest.approx(1 / 480, rel=1e-12)


def test_ideal_ramp_gives_ideal_codes():
    # inputs at least 1/14 LSB away from every transition
    inputs = (np.arange(-560 * 7, 560 * 7) + 0.5) / 7 * LSB
    codes = codes_of(inputs)
    expected = np.clip(np.floor(inputs / LSB) + 512, 0, 1023).astype(int)
    assert codes.dtype.kind == "i"
    assert np.array_equal(codes, expected)
    assert np.array_equal(codes, metrics.ideal_codes(inputs, 512 * LSB))
    assert codes.min() == 0 and codes.max() == 1023


@pytest.mark.parametrize("value, code", [
    # zero: decision 9 sees a tie and reads 1, the later eight steps each pull the plates down
    (0.0, 512),
    (-0.5 * LSB, 511),
    (LSB, 513),
    # -1.0 V leaves -0.9375 V, which is 480 DAC LSB below zero, on the top plates
    (-1.0, 32),
    # ends of the range at -511 and +511 LSB
    (-511.5 * LSB, 0),
    (-510.5 * LSB, 1),
    (510.5 * LSB, 1022),
    (511.5 * LSB, 1023),
    (-2.0, 0),
    (2.0, 1023),
])
def test_ideal_codes_by_hand(value, code):
    assert code_of(value) == code


@pytest.mark.parametrize("amplitude_lsb", [
    511.5,
    pytest.param(511.9, marks=pytest.mark.xfail(
        strict=True,
        reason="an exact quantiser over 2048 samples gives 62.07 dB here, the record's SNDR "
               "varies by about 0.2 dB with amplitude and phase")),
])
def test_full_scale_tone_gives_ideal_sndr(amplitude_lsb):
    samples = np.arange(2048)
    tone = amplitude_lsb * LSB * np.sin(2 * np.pi * 1019 * samples / 2048)
    assert metrics.sndr_db(codes_of(tone), 1019) == pytest.approx(61.96, abs=0.05)


@pytest.mark.parametrize("error_units, hits_at_transition", [(0.5, 300), (-0.5, 100)])
def test_msb_weight_error_gives_dnl_at_the_major_transition(error_units, hits_at_transition):
    # Capacitor 8 of 256 + e units moves every transition below 512 down by e and every one above it up
    # by e, while the transition to 512 stays at zero, so codes 511 and 512 are each 1 + e wide. With
    # 200 inputs an LSB they take 200 (1 + e) hits, and the mean over codes 1 to 1022 is (1022 + 2e)/1022.
    weights = 2.0 ** np.arange(9)
    weights[8] += error_units
    parameters = with_(bit_weights_units=tuple(weights))
    lsb = converter.input_lsb_v(parameters)
    inputs = (np.arange(-530 * 200, 530 * 200) + 0.5) / 200 * lsb
    codes = codes_of(inputs, parameters)

    hits = linearity.histogram(codes)
    assert hits[511] == hits[512] == hits_at_transition
    dnl, inl = linearity.ramp_dnl_inl(codes)
    mean_width = (1022 + 2 * error_units) / 1022
    expected = (1 + error_units) / mean_width - 1
    assert dnl[511] == pytest.approx(expected, abs=1e-9)
    assert dnl[512] == pytest.approx(expected, abs=1e-9)
    others = np.delete(dnl[1:1023], [510, 511])
    assert np.max(np.abs(others)) < 0.002
    assert linearity.largest_dnl(dnl) == pytest.approx((abs(expected), 511), abs=1e-9)

    # transitions 511 and 513 sit at -1 - e and 1 + e, the end-point line at minus and plus the mean width
    assert inl[510] == pytest.approx(-((1 + error_units) / mean_width - 1), abs=1e-9)
    assert inl[511] == pytest.approx(0.0, abs=1e-9)
    assert inl[512] == pytest.approx((1 + error_units) / mean_width - 1, abs=1e-9)


@pytest.mark.parametrize("changes, code", [
    # ideal: 0.301 V is 144.48 LSB of 1/480 V
    ({}, 656),
    # 10 units of parasitic: 522 units, of which 490 hold the input, and DAC steps of 1/522 V
    ({"parasitic_units": 10.0}, 659),
    # margin on capacitor 6: 448 of 512 units hold the input
    ({"margin_capacitor": 6}, 646),
    ({"gain": 1.01}, 657),
])
def test_parasitic_margin_and_gain_move_the_gain(changes, code):
    assert code_of(0.301, with_(**changes)) == code


def test_input_lsb_follows_parasitic_and_margin():
    assert converter.input_lsb_v(with_(parasitic_units=10.0)) == pytest.approx(1 / 490, rel=1e-12)
    assert converter.input_lsb_v(with_(margin_capacitor=6)) == pytest.approx(1 / 448, rel=1e-12)


@pytest.mark.parametrize("changes, code", [
    ({"offset_v": 3 * LSB}, 659),
    ({"offset_v": -3 * LSB}, 653),
    # a comparator offset of +2 DAC LSB needs 2 LSB more at the top plates for each decision
    ({"comparator_offset_v": 2 * TOP_PLATE_LSB}, 654),
    ({"comparator_offset_v": -2 * TOP_PLATE_LSB}, 658),
])
def test_offsets_shift_the_transfer(changes, code):
    assert code_of(0.301, with_(**changes)) == code


def test_aperture_adds_the_slope():
    assert code_of(0.301, with_(aperture_s=1e-10), slope=3 * LSB / 1e-10) == 659
    assert code_of(0.301, with_(aperture_s=1e-10), slope=-3 * LSB / 1e-10) == 653


@pytest.mark.parametrize("value, changes, code", [
    # 0.501 + 0.02 * 0.501**2 = 0.50602 V, 242.89 LSB
    (0.501, {"second_order_per_v": 0.02}, 754),
    # -0.501 + 0.05 * (-0.501)**3 = -0.50729 V, -243.50 LSB
    (-0.501, {"third_order_per_v2": 0.05}, 268),
    (-0.501, {}, 271),
])
def test_sampling_nonlinearity(value, changes, code):
    assert code_of(value, with_(**changes)) == code


@pytest.mark.parametrize("sign, code", [(1, 751), (0, 752), (-1, 753)])
def test_droop_over_the_hold(sign, code):
    # 0.501 V is 240.48 DAC LSB. The droop is set to take 1 LSB off by decision 0 (365 ns), so decision 4
    # (212 ns) loses 0.58 LSB and misses its 0.48 LSB of margin, and decisions 3 to 0 then read 1.
    # A growing sample instead passes decision 4 and reaches the last transition at 241.
    last_decision_s = IDEAL.first_decision_s + 9 * IDEAL.clock_period_s
    droop = sign / (last_decision_s * 0.501 * 512)
    assert code_of(0.501, with_(droop_per_s=droop)) == code


def test_settling_residue_by_hand():
    # 128.3 DAC LSB: decision 9 reads 1, and with 40% of the 256 LSB step made decision 8 sees
    # -127.7 + 153.6 and also reads 1. Every later step leaves the plates below zero, so code 768.
    value = 128.3 / 480
    residue = 0.6
    short = with_(settling_tau_s=IDEAL.settling_window_s / np.log(1 / residue))
    assert code_of(value) == 640
    assert code_of(value, short) == 768


def test_settling_window_against_the_ramp():
    inputs = (np.arange(-520 * 3, 520 * 3) + 0.5) / 3 * LSB
    ideal = codes_of(inputs)
    long_window = with_(settling_tau_s=IDEAL.settling_window_s / 40)
    short_window = with_(settling_tau_s=IDEAL.settling_window_s / 2)
    assert np.array_equal(codes_of(inputs, long_window), ideal)
    assert np.count_nonzero(codes_of(inputs, short_window) != ideal) > 100


def test_noise_is_off_without_an_rng():
    noisy = with_(ktc_noise_v=3 * LSB, comparator_noise_v=3 * TOP_PLATE_LSB)
    inputs = np.linspace(-1.0, 1.0, 4001) + LSB / 7
    first = codes_of(inputs, noisy)
    assert np.array_equal(first, codes_of(inputs, noisy))
    assert np.array_equal(first, codes_of(inputs))


def test_same_seed_gives_the_same_noisy_codes():
    noisy = with_(ktc_noise_v=3 * LSB, comparator_noise_v=3 * TOP_PLATE_LSB)
    inputs = np.linspace(-1.0, 1.0, 4001) + LSB / 7
    first = codes_of(inputs, noisy, rng=np.random.default_rng(7))
    again = codes_of(inputs, noisy, rng=np.random.default_rng(7))
    other = codes_of(inputs, noisy, rng=np.random.default_rng(8))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first, codes_of(inputs))


def test_ktc_noise_spreads_the_code_by_its_rms():
    # 3 LSB rms with quantisation added in power gives 3.014 LSB, and flooring takes half an LSB off the mean
    codes = codes_of(np.full(20000, 0.3 * LSB), with_(ktc_noise_v=3 * LSB), rng=np.random.default_rng(1))
    assert np.std(codes) == pytest.approx(3.014, abs=0.08)
    assert np.mean(codes) == pytest.approx(512 + 0.3 - 0.5, abs=0.1)


def test_ktc_noise_by_hand():
    # 2 k 398.15 K / 2.1 pF = 5.235e-9 V**2, near the budget's 0.04 LSB of 1.953 mV
    assert converter.ktc_noise_v(125.0, 2.1e-12) == pytest.approx(72.355e-6, rel=1e-4)
    assert converter.ktc_noise_v(125.0, 4.2e-12) == pytest.approx(72.355e-6 / np.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("inputs, slopes", [
    ([0.1, float("nan"), 0.2], [0.0, 0.0, 0.0]),
    ([0.1, 0.2, 0.3], [0.0, float("inf"), 0.0]),
    ([0.1, 0.2, 0.3], [0.0, 0.0]),
    ([], []),
    ([[0.1, 0.2]], [[0.0, 0.0]]),
])
def test_garbled_inputs_fail(inputs, slopes):
    with pytest.raises(ValueError):
        converter.convert(inputs, slopes, IDEAL)


@pytest.mark.parametrize("changes", [
    {"bit_weights_units": tuple(2.0 ** np.arange(8))},
    {"bit_weights_units": tuple(2.0 ** np.arange(10))},
    {"bit_weights_units": (1, 2, 4, 8, 16, 32, 64, float("nan"), 256)},
    {"margin_capacitor": 9},
    {"margin_capacitor": 5.0},
    {"settling_tau_s": 0.0},
    {"comparator_noise_v": -1e-3},
    {"offset_v": float("nan")},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        with_(**changes)


def test_rng_must_be_a_generator():
    with pytest.raises(TypeError):
        converter.convert([0.1], [0.0], IDEAL, rng=7)


def test_comparator_noise_by_its_rms():
    # decision 9 alone sets code 512 and up, and with the plates one noise rms above zero it reads 1
    # with the probability of one sigma, 0.8413
    noise = 20 * TOP_PLATE_LSB
    codes = codes_of(np.full(20000, 20 * LSB), with_(comparator_noise_v=noise), rng=np.random.default_rng(2))
    assert np.mean(codes >= 512) == pytest.approx(0.8413, abs=0.01)


def test_unquantized_code_of_the_ideal_converter_is_the_input_in_top_plate_lsb():
    inputs = np.linspace(-0.95, 0.95, 41) + 0.3 * LSB
    unquantized = converter.unquantized_code(inputs, np.zeros_like(inputs), IDEAL)
    # the margin capacitor takes 32 of 512 units from the held input
    assert unquantized == pytest.approx(inputs * 480 / 512 / TOP_PLATE_LSB + 511.5, abs=1e-9)
    assert np.array_equal(np.round(unquantized).astype(int), codes_of(inputs))


def test_unquantized_code_follows_the_third_order():
    inputs = np.array([-0.8, 0.4, 0.8])
    bent = with_(third_order_per_v2=2e-3)
    difference = (converter.unquantized_code(inputs, np.zeros(3), bent)
                  - converter.unquantized_code(inputs, np.zeros(3), IDEAL))
    assert difference == pytest.approx(2e-3 * inputs ** 3 * 480 / 512 / TOP_PLATE_LSB, rel=1e-9)


def test_rebuilt_code_by_hand():
    upper = np.zeros((9, 2), dtype=int)
    upper[8, 0] = 1  # decision 9 alone: 512
    upper[0, 1] = 1  # decision 1 alone: 2
    assert converter.rebuilt_code(upper, [0.25, -0.75]) == pytest.approx([512.75, 1.75])


@pytest.mark.parametrize("upper, residue", [(np.zeros((8, 1)), [0.0]), (np.zeros((9, 2)), [0.0]),
                                            (np.full((9, 1), 2), [0.0])])
def test_garbled_decisions_fail(upper, residue):
    with pytest.raises(ValueError):
        converter.rebuilt_code(upper, residue)

