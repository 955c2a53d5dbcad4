import numpy as np
import pytest

from benches import conversions

VDD = 1.2
STEP = 0.5e-9


def record(codes, bit_level=None):
    """A record with a sample every 500 ns from 100 ns, and each code shown in a dvalid pulse 400 ns later."""
    time = np.arange(0, 100e-9 + 500e-9 * (len(codes) + 1), STEP)
    table = np.zeros((time.size, 15))
    table[:, conversions.TIME] = time
    table[:, conversions.INP] = 0.5 + (time - 2e-6) / 8e-6
    table[:, conversions.INN] = 0.5 - (time - 2e-6) / 8e-6
    for number in range(len(codes) + 1):
        sample = 100e-9 + 500e-9 * number
        table[(time > sample - 77e-9) & (time < sample), conversions.TRACK] = VDD
    for number, code in enumerate(codes):
        edge = 100e-9 + 500e-9 * number + 400e-9
        window = (time >= edge) & (time < edge + 38e-9)
        table[window, conversions.DVALID] = VDD
        for index in range(10):
            if code >> (9 - index) & 1:
                table[window, conversions.DOUT.start + index] = VDD
    if bit_level is not None:
        table[:, conversions.DOUT.start + 3] = bit_level
    return table


def test_codes_and_inputs_are_paired_with_their_own_sample():
    pairs = conversions.conversions(record([3, 1000, 512]), VDD)
    assert [pair[3] for pair in pairs] == [3, 1000, 512]
    assert [pair[0] for pair in pairs] == [1, 2, 3]
    sample = 100e-9 + 500e-9
    assert pairs[1][1] == pytest.approx(sample, abs=STEP)
    assert pairs[1][2] == pytest.approx(2 * (sample - 2e-6) / 8e-6, abs=1e-3)


def test_msb_is_the_first_bit():
    pairs = conversions.conversions(record([512, 1]), VDD)
    assert [pair[3] for pair in pairs] == [512, 1]


def test_a_bit_between_the_rails_fails():
    with pytest.raises(ValueError, match="logic level"):
        conversions.conversions(record([5, 6], bit_level=0.6), VDD)


def test_dvalid_before_any_sample_fails():
    table = record([5])
    table[:, conversions.TRACK] = 0
    with pytest.raises(ValueError, match="before any sample"):
        conversions.conversions(table, VDD)


def test_missing_and_short_records_fail(tmp_path):
    with pytest.raises(OSError):
        conversions.read_record(tmp_path / "ramp.txt")
    short = tmp_path / "short.txt"
    short.write_text("0 1 2 3\n")
    with pytest.raises(ValueError):
        conversions.read_record(short)


def test_report_prints_each_conversion_and_stops_on_a_wrong_count(capsys):
    pairs = conversions.conversions(record([3, 1000]), VDD)
    conversions.report(pairs, 2, "ramp")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[1].endswith("code 1000")
    with pytest.raises(SystemExit, match="ramp: 2 conversions were marked by dvalid, 3 expected"):
        conversions.report(pairs, 3, "ramp")


def plates(samples, held, residue, strobes=10, common=None):
    """Plate record: 0.1 ns steps, strobes every clock from half a clock after each sample; the plates
    sit at held until the first strobe, at residue before the last, and are kicked by 50 mV at each strobe.
    common[k][j], where given, is the common mode from strobe j - 1 to strobe j of conversion k (0.5 V
    elsewhere), and each strobe kicks it by 20 mV."""
    clock = 38.46e-9
    time = np.arange(0, samples[-1] + 500e-9, 0.1e-9)
    table = np.zeros((time.size, 4))
    table[:, conversions.TIME] = time
    difference = np.zeros_like(time)
    middle = np.full_like(time, 0.5)
    for number, (at, first, last) in enumerate(zip(samples, held, residue)):
        difference[time > at] = first
        for index in range(strobes):
            edge = at + clock / 2 + index * clock
            table[(time >= edge) & (time < edge + clock / 2), conversions.CLOCK] = VDD
            if index == strobes - 1:
                difference[(time > edge - 10e-9) & (time < edge)] = last
            if common is not None:
                middle[(time > edge - clock) & (time < edge)] = common[number][index]
            difference[(time >= edge) & (time < edge + 3e-9)] += 0.05
        if common is not None:
            for index in range(strobes):
                edge = at + clock / 2 + index * clock
                middle[(time >= edge) & (time < edge + 3e-9)] += 0.02
    table[:, conversions.TOPP] = middle + difference / 2
    table[:, conversions.TOPN] = middle - difference / 2
    return table


def test_plates_read_before_the_first_and_the_last_strobe():
    samples = [100e-9, 600e-9]
    held, residue = conversions.plate_readings(plates(samples, [0.3, -0.7], [1e-3, -2e-3]), samples, VDD)
    assert held == pytest.approx([0.3, -0.7], abs=1e-9)
    assert residue == pytest.approx([1e-3, -2e-3], abs=1e-9)


def test_plates_with_a_strobe_missing_fail():
    samples = [100e-9, 600e-9]
    with pytest.raises(ValueError, match="9 strobes"):
        conversions.plate_readings(plates(samples, [0.3, -0.7], [0.0, 0.0], strobes=9), samples, VDD)
    with pytest.raises(ValueError, match="not in order"):
        conversions.plate_readings(plates(samples, [0.3, -0.7], [0.0, 0.0]), samples[::-1], VDD)


def test_drift_counts_the_strobes_from_the_sixth_on():
    samples = [100e-9, 600e-9]
    # conversion 1 moves 3 mV in its first five strobes, which a correct circuit does, then 0.2 mV;
    # conversion 2 falls 0.5 mV from the sixth strobe to the ninth and is back at the tenth
    first = [0.503, 0.502, 0.501, 0.5005, 0.5, 0.5, 0.5001, 0.5002, 0.5001, 0.5002]
    second = [0.5] * 5 + [0.5004, 0.5002, 0.5, 0.4999, 0.5003]
    for order in ([first, second], [second, first]):
        record = plates(samples, [0.3, -0.7], [1e-3, -2e-3], common=order)
        assert conversions.top_plate_drift_v(record, samples, VDD) == pytest.approx(0.5e-3, abs=1e-9)


def test_drift_of_plates_that_hold_is_zero():
    samples = [100e-9, 600e-9]
    steady = [[0.49] * 10, [0.51] * 10]
    record = plates(samples, [0.3, -0.7], [1e-3, -2e-3], common=steady)
    assert conversions.top_plate_drift_v(record, samples, VDD) == pytest.approx(0.0, abs=1e-12)


def test_drift_with_a_strobe_missing_fails():
    samples = [100e-9, 600e-9]
    with pytest.raises(ValueError, match="9 strobes"):
        conversions.top_plate_drift_v(plates(samples, [0.3, -0.7], [0.0, 0.0], strobes=9), samples, VDD)
