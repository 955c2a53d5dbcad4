"""Sampler post script on synthetic held samples with a known third harmonic."""

import numpy as np
import pytest

from benches import sampler_post
from model import metrics

PERIOD = 13 * 38.46e-9


def held(third_dbc, second_dbc=None):
    """16 samples of 7 cycles, with a third (and second) harmonic at a set level below the tone."""
    index = np.arange(sampler_post.SAMPLES)
    phase = 2 * np.pi * sampler_post.TONE_BIN * index / sampler_post.SAMPLES + 0.3
    values = 0.93 * np.sin(phase) + 0.93 * 10 ** (third_dbc / 20) * np.sin(3 * phase + 1.1)
    if second_dbc is not None:
        values += 0.93 * 10 ** (second_dbc / 20) * np.sin(2 * phase)
    return values


def write(folder, values):
    instants = 40e-9 + 2 * 38.46e-9 + 38.46e-9 / 2 + PERIOD * np.arange(1, len(values) + 1)
    np.savetxt(folder / "sampler.txt", np.column_stack([instants, values]))


def test_third_harmonic_alone(tmp_path, monkeypatch, capsys):
    write(tmp_path, held(-78.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampler_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-78.0, abs=0.01)
    assert float(printed["thd_dbc"]) == pytest.approx(-78.0, abs=0.01)


def test_second_harmonic_counts_in_thd_only():
    values = held(-80.0, second_dbc=-80.0)
    assert metrics.harmonic_dbc(values, sampler_post.TONE_BIN, 3) == pytest.approx(-80.0, abs=0.01)


def test_short_record_fails(tmp_path, monkeypatch):
    write(tmp_path, held(-78.0)[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="15 samples, 16 wanted"):
        sampler_post.main()
