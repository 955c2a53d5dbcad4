import numpy as np
import pytest

from model import linearity

NAN = float("nan")


def ramp_codes(hits, seed=3):
    codes = np.repeat(np.arange(len(hits)), hits)
    return np.random.default_rng(seed).permutation(codes)


def test_histogram_counts_every_code():
    hits = linearity.histogram([0, 3, 3, 7, 3], bits=3)
    assert list(hits) == [1, 0, 0, 3, 0, 0, 0, 1]


def test_dnl_and_inl_of_a_known_converter():
    # mean of codes 1 to 6 is 100 hits, so code 2 is 0.5 LSB wide and code 4 is 0.6 LSB narrow
    hits = [300, 100, 150, 90, 40, 110, 110, 300]
    dnl, inl = linearity.ramp_dnl_inl(ramp_codes(hits), bits=3)
    np.testing.assert_allclose(dnl, [NAN, 0.0, 0.5, -0.1, -0.6, 0.1, 0.1, NAN], atol=1e-12)
    np.testing.assert_allclose(inl, [NAN, 0.0, 0.5, 0.4, -0.2, -0.1, 0.0, NAN], atol=1e-12)
    assert linearity.largest_dnl(dnl) == pytest.approx((0.6, 4), abs=1e-12)
    assert linearity.largest_inl(inl) == pytest.approx((0.5, 2), abs=1e-12)


def test_inl_removes_the_end_point_line():
    # a uniform gain error: every kept code has the same width, whatever the overrange
    hits = [500, 120, 120, 120, 120, 120, 120, 10]
    dnl, inl = linearity.ramp_dnl_inl(ramp_codes(hits), bits=3)
    np.testing.assert_allclose(dnl[1:7], 0.0, atol=1e-12)
    np.testing.assert_allclose(inl[1:7], 0.0, atol=1e-12)


def test_missed_code_is_kept():
    hits = [300, 100, 100, 0, 200, 100, 100, 300]
    dnl, inl = linearity.ramp_dnl_inl(ramp_codes(hits), bits=3)
    np.testing.assert_allclose(dnl, [NAN, 0.0, 0.0, -1.0, 1.0, 0.0, 0.0, NAN], atol=1e-12)
    np.testing.assert_allclose(inl, [NAN, 0.0, 0.0, -1.0, 0.0, 0.0, 0.0, NAN], atol=1e-12)


def test_ramp_short_of_the_ends_leaves_out_its_outermost_codes():
    # codes 1 and 6 are cut by the ends of the ramp, so only 2 to 5 are kept
    hits = [0, 50, 100, 150, 50, 100, 30, 0]
    dnl, inl = linearity.ramp_dnl_inl(ramp_codes(hits), bits=3)
    np.testing.assert_allclose(dnl, [NAN, NAN, 0.0, 0.5, -0.5, 0.0, NAN, NAN], atol=1e-12)
    np.testing.assert_allclose(inl, [NAN, NAN, 0.0, 0.5, 0.0, 0.0, NAN, NAN], atol=1e-12)


@pytest.mark.parametrize("figures, worst, expected", [
    ([57.0, 59.0, 60.0], "min", (57.0, 0)),
    ([60.0, 59.0, 57.0], "min", (57.0, 2)),
    ([59.0, 57.5, 60.0], "min", (57.5, 1)),
    ([0.9, 0.3, 0.2], "max", (0.9, 0)),
    ([0.2, 0.3, 0.9], "max", (0.9, 2)),
])
def test_worst_seed(figures, worst, expected):
    assert linearity.worst_seed(figures, worst) == expected


@pytest.mark.parametrize("figures, worst", [
    ([], "min"),
    ([60.0, NAN], "min"),
    ([0.2, 0.3], "largest"),
])
def test_worst_seed_of_garbled_figures_fails(figures, worst):
    with pytest.raises(ValueError):
        linearity.worst_seed(figures, worst)


@pytest.mark.parametrize("codes", [
    [],
    [0, 1024, 5],
    [-1, 0, 5],
    [0.0, 3.5, 7.0],
    [0.0, NAN, 7.0],
    [[0, 1], [2, 3]],
    ["0", "1"],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        linearity.histogram(codes)


def test_integer_valued_floats_are_codes():
    assert list(linearity.histogram([0.0, 2.0, 2.0], bits=2)) == [1, 0, 2, 0]


def test_too_few_hits_a_code_fail():
    # 15 hits a code on average, one short of the minimum
    with pytest.raises(ValueError):
        linearity.ramp_dnl_inl(ramp_codes([40] + [15] * 1022 + [40]))
    dnl, _ = linearity.ramp_dnl_inl(ramp_codes([40] + [16] * 1022 + [40]))
    np.testing.assert_allclose(dnl[1:1023], 0.0, atol=1e-12)


def test_ramp_of_too_few_codes_fails():
    with pytest.raises(ValueError):
        linearity.ramp_dnl_inl(ramp_codes([0, 100, 100, 100, 0, 0, 0, 0]), bits=3)
