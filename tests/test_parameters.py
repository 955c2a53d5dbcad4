import dataclasses
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from model import parameters, runs
from spice.gen_cdac import UNIT_SIDE_UM
from tests import test_readings

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT_UNIT_SIGMA = 0.01 / np.sqrt(UNIT_SIDE_UM * UNIT_SIDE_UM)  # cap_cmim: 1 % over the square root of the area in um2


def typical_corner(folder):
    """A run folder with the header and netlist that the sign-off writes at typical, from the schematics."""
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* typical",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        ".option seed=1",
        ".temp 27",
        ".param vdd=1.2",
        ".param vref=1.0",
        ".param vcm=0.5",
        "",
    ]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in ("cdac", "comparator", "bootstrap_switch")))
    osdi = KIT / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    return parameters.Corner(folder, header, netlist, vdd=1.2, temp=27.0, vref=1.0)


def test_array_mismatch_runs_give_the_kit_sigma(tmp_path):
    corner = typical_corner(tmp_path)
    errors, sigma = parameters.array_mismatch(corner, range(1, 11))
    assert errors.shape == (10, 9)
    assert sigma == pytest.approx(KIT_UNIT_SIGMA, rel=0.2)
    # every seed is its own array
    assert len({tuple(np.round(row, 6)) for row in errors}) == 10


def test_comparator_mismatch_runs_give_an_offset_spread(tmp_path):
    corners = [typical_corner(tmp_path / f"seed{seed}") for seed in (1, 2)]
    with ThreadPoolExecutor(2) as pool:
        offsets = list(pool.map(parameters.seeded_offset, corners, (1, 2)))
    assert np.std(offsets, ddof=1) > 0


@dataclasses.dataclass(frozen=True)
class FakeCorner(parameters.Corner):
    """A corner whose decks are not simulated: each run returns the given log and leaves the given files."""

    log: str = ""
    files: tuple = ()

    def run(self, bench, name, header=None, drop=(), kit=False, **params):
        for file_name, text in self.files:
            (self.folder / file_name).write_text(text)
        return self.log


def fake(folder, log="", files=()):
    return FakeCorner(folder, folder / "header.spice", folder / "cells.spice", 1.2, 27.0, 1.0, log, tuple(files))


def test_missing_block_record_fails(tmp_path):
    with pytest.raises(runs.RunError, match="sampler.txt"):
        parameters.held_samples(fake(tmp_path))


def test_garbled_block_record_fails(tmp_path):
    corner = fake(tmp_path, files=[("array_weights.txt", "0 0.5 0.5 0 0 0 0 0 0 0 0 0\n1e-9 0.5 nan-ish\n")])
    with pytest.raises(runs.RunError):
        parameters.array_steps(corner, loads=1)


def test_short_sampler_record_fails(tmp_path):
    rows = "".join(f"{index * 1e-7:.6e} 0.1\n" for index in range(parameters.SAMPLER_SAMPLES - 1))
    with pytest.raises(runs.RunError, match="samples"):
        parameters.held_samples(fake(tmp_path, files=[("sampler.txt", rows)]))


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(runs.RunError, match="driver_delay_ns"):
        parameters.settle_times(fake(tmp_path, log="time_ns = 5.0\n"))
    with pytest.raises(runs.RunError, match="late"):
        parameters.droop_per_s(fake(tmp_path, log="held = 0.93\nearly = 0.93\n"))


def test_garbled_measurement_fails(tmp_path):
    with pytest.raises(runs.RunError, match="not a number"):
        parameters.comparator_noise_v(fake(tmp_path, log="noise_lsb = -.e\n"))


def test_droop_reads_the_hold_run():
    held, early, late = 0.93, 0.9299, 0.9297
    text = f"held = {held}\nearly = {early}\nlate = {late}\n"
    corner = fake(Path("."), log=text)
    # back at the return, 20 ns before the first reading: 0.9299 + 0.0002 * 20 / 10 = 0.9303
    assert parameters.droop_per_s(corner) == pytest.approx(-0.0003 / (1.0 * 11 * 38.46e-9), rel=1e-6)
    corner = fake(Path("."), log=f"held = {held}\nearly = 0.9290\nlate = 0.9290\n")
    assert parameters.droop_per_s(corner) == pytest.approx(0.001 / (1.0 * 11 * 38.46e-9), rel=1e-6)


def test_mismatch_header_needs_its_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    with pytest.raises(runs.RunError, match="cornerMOShv"):
        runs.mismatch_header(header, tmp_path, 3)


def test_mismatch_header_switches_every_section(tmp_path):
    corner = typical_corner(tmp_path)
    text = runs.mismatch_header(corner.header, tmp_path, 5).read_text()
    assert "mos_tt_mismatch" in text and "cap_typ_mismatch" in text and "res_typ_mismatch" in text
    assert ".option seed=5" in text and ".option seed=1" not in text


def test_a_missing_parameter_line_fails():
    with pytest.raises(runs.RunError, match="samples"):
        runs.with_params("* deck\n.param cycles=7\n", samples=21)


def test_sampling_fit_recovers_a_known_network():
    period = parameters.SAMPLER_PERIOD_S
    instants = 40e-9 + 2 * 38.46e-9 + period * np.arange(1, parameters.SAMPLER_SAMPLES + 1)
    angular = 2 * np.pi * parameters.SAMPLER_CYCLES / (parameters.SAMPLER_SAMPLES * period)
    inputs, slopes = np.sin(angular * instants), angular * np.cos(angular * instants)
    known = {"gain": 0.993, "offset_v": 40e-6, "second_order_per_v": 2e-5, "third_order_per_v2": -4e-4,
             "aperture_s": -0.2e-9}
    held = 0.94 * (known["gain"] * inputs + known["offset_v"] + known["second_order_per_v"] * inputs ** 2
                   + known["third_order_per_v2"] * inputs ** 3 + known["aperture_s"] * slopes)
    fitted, residual = parameters.sampling(instants, held, 0.94, 1.0)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert residual < 1e-9


def test_settling_inverts_a_single_pole():
    tau, delay, step, lsb = 2e-9, 1e-9, 0.48, 2.0 / 1024
    settle = delay + tau * np.log(step / (0.5 * lsb))
    fitted_tau, window = parameters.settling(settle, delay, step, lsb)
    assert fitted_tau == pytest.approx(tau, rel=1e-9)
    assert window == pytest.approx(38.46e-9 / 2 - delay, rel=1e-9)


def test_each_corner_makes_its_own_run(tmp_path):
    corner = typical_corner(tmp_path / "first")
    other = typical_corner(tmp_path / "second")
    first, _ = parameters.array_steps(corner, loads=0)
    second, _ = parameters.array_steps(other, loads=0)
    assert np.array_equal(first, second)
    for folder in (corner.folder, other.folder):
        assert "Circuit: * array_weights" in (folder / "array_weights.log").read_text()
    third, _ = parameters.array_steps(other, loads=0, header=runs.mismatch_header(other.header, other.folder, 2))
    assert not np.array_equal(first, third)



def test_array_reads_the_parasitic_from_plates_that_converge_on_vcm(tmp_path):
    weights = 2.0 ** np.arange(9)
    weights[8], weights[7] = 255.9, 128.1
    total, first, step = 532.0, 5e-9, 10e-9
    time = np.arange(0, first + 9 * step, 0.05e-9)
    rows = np.zeros((time.size, 12))
    rows[:, 0] = time
    moved = np.zeros_like(time)
    for column, capacitor in enumerate(range(8, -1, -1)):
        edge = first + column * step
        rows[:, 3 + column] = np.interp(time, [edge, edge + 0.3e-9], [0.0, 1.0])
        moved += np.interp(time, [edge, edge + 0.3e-9], [0.0, 0.5 * weights[capacitor] / total])
    held = 0.5 * (511 - 32) / total
    rows[:, 1] = 0.5 + held - moved
    rows[:, 2] = 0.5 - held + moved
    text = "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    corner = fake(tmp_path, log="unit_cap_f = 4.1e-15\n", files=[("array_weights.txt", text)])
    parasitic, unit_f = parameters.array(corner)
    assert parasitic == pytest.approx(total - 512.0, abs=1e-4)
    assert unit_f == pytest.approx(4.1e-15)


def test_trip_weights_read_both_halves(tmp_path):
    p_weights = 2.0 ** np.arange(9)
    p_weights[8] = 255.9
    n_weights = 2.0 ** np.arange(9)
    n_weights[3] = 8.04
    rows = test_readings.trip_record(p_weights, n_weights)
    text = "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    weights, by_side = parameters.trip_weights(fake(tmp_path, files=[("trip_weights.txt", text)]))
    assert by_side[0] == pytest.approx(p_weights * 511 / p_weights.sum(), abs=1e-5)
    assert by_side[1] == pytest.approx(n_weights * 511 / n_weights.sum(), abs=1e-5)
    assert weights == pytest.approx(by_side.mean(axis=0))


def test_a_trip_record_short_of_columns_fails(tmp_path):
    text = "0 0.5 0.5 0 0 0 0 0 0 0 0 0\n"
    with pytest.raises(runs.RunError, match="21 wanted"):
        parameters.trip_weights(fake(tmp_path, files=[("trip_weights.txt", text)]))
