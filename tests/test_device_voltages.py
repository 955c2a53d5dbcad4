"""Device voltages from a netlist and a raw file: a known case, swapped terminals, missing and garbled inputs."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import device_voltages

CASE = Path(__file__).parent / "cases" / "device_voltages"

# time, then node voltages; the first point is a start-up spike that the window must skip
NODES = {
    "time": [0.0, 1e-9, 2e-9],
    "a": [3.0, 1.3, 1.3],
    "y": [-0.5, 0.1, 0.1],
    "m": [0.0, 0.6, 0.6],
    "vdd": [1.2, 1.2, 1.2],
    "xdut.xinner.inner": [0.0, 0.2, -0.15],
    "xother.xinner.inner": [0.0, -0.9, -0.9],
}


def write_raw(path, nodes, binary=True):
    names = list(nodes)
    points = len(nodes["time"])
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name if name == 'time' else f'v({name})'}\tvoltage")
    values = np.array([nodes[name] for name in names], dtype="<f8").T
    if binary:
        path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + values.tobytes())
    else:
        rows = []
        for index, row in enumerate(values):
            rows.append(f"{index}\t" + "\n\t".join(f"{value:.12e}" for value in row))
        path.write_text("\n".join(lines + ["Values:"] + rows) + "\n")


@pytest.fixture
def folder(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def figures(folder, scopes=("xdut",), start=0.5e-9):
    subcircuits, top = device_voltages.read_netlist(folder / "run.sp")
    devices = [d for d in device_voltages.flatten(subcircuits, top) if device_voltages.in_scope(d.path, scopes)]
    time, waves = device_voltages.read_raw(folder / "stress.raw")
    return devices, device_voltages.extremes(devices, time, waves, start)


def test_terminals_follow_the_hierarchy(folder):
    write_raw(folder / "stress.raw", NODES)
    devices, _ = figures(folder)
    by_path = {device.path: device for device in devices}
    assert set(by_path) == {"xdut.xinner.xmn", "xdut.xmp"}
    nmos = by_path["xdut.xinner.xmn"]
    assert (nmos.kind, nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("n", "m", "a", "xdut.xinner.inner", "0")
    pmos = by_path["xdut.xmp"]
    assert (pmos.kind, pmos.drain, pmos.gate, pmos.source, pmos.bulk) == ("p", "y", "a", "vdd", "vdd")


def test_known_case(folder):
    # PMOS: Vgd = 1.3 - 0.1 = 1.2 V is the largest; NMOS Vgs reaches 1.3 + 0.15 = 1.45 V at 2 ns
    # NMOS source at -0.15 V over a bulk at 0 is 0.15 V forward
    write_raw(folder / "stress.raw", NODES)
    _, (stress, junction) = figures(folder)
    assert stress[0] == pytest.approx(1.45)
    assert stress[1:3] == ("xdut.xinner.xmn", "vgs")
    assert stress[3] == pytest.approx(2e-9)
    assert junction[0] == pytest.approx(0.15)
    assert junction[1:3] == ("xdut.xinner.xmn", "source junction")


def test_window_skips_the_start(folder):
    # with the start-up point included, the PMOS's Vgd at 0 s (3.0 + 0.5) dominates
    write_raw(folder / "stress.raw", NODES)
    _, (stress, _) = figures(folder, start=0.0)
    assert stress[0] == pytest.approx(3.5)
    assert stress[1:3] == ("xdut.xmp", "vgd")


def test_scope_selects_instances(folder):
    # the other copy has its inner node at -0.9 V: Vgs 2.2 V and 0.9 V forward
    write_raw(folder / "stress.raw", NODES)
    _, (stress, junction) = figures(folder, scopes=("xother",))
    assert stress[0] == pytest.approx(2.2)
    assert junction[0] == pytest.approx(0.9)
    _, (both, _) = figures(folder, scopes=("x*",))
    assert both[0] == pytest.approx(2.2)


def test_pmos_junction_sign(folder):
    # a PMOS drain above its well is forward-biased; the same excursion on an NMOS drain is not
    nodes = dict(NODES, y=[0.0, 1.5, 1.5])
    write_raw(folder / "stress.raw", nodes)
    _, (_, junction) = figures(folder)
    assert junction[0] == pytest.approx(0.3)
    assert junction[1:3] == ("xdut.xmp", "drain junction")


def test_ascii_raw_gives_the_same(folder):
    write_raw(folder / "stress.raw", NODES, binary=False)
    _, (stress, junction) = figures(folder)
    assert stress[0] == pytest.approx(1.45)
    assert junction[0] == pytest.approx(0.15)


def test_missing_node_fails(folder):
    nodes = {name: wave for name, wave in NODES.items() if name != "xdut.xinner.inner"}
    write_raw(folder / "stress.raw", nodes)
    with pytest.raises(ValueError, match="xdut.xinner.inner"):
        figures(folder)


def test_garbled_raw_fails(folder):
    write_raw(folder / "stress.raw", NODES)
    data = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(data[:-20])
    with pytest.raises(ValueError):
        figures(folder)


def test_command_fails_on_missing_raw_and_empty_scope(folder, capsys):
    with pytest.raises(SystemExit) as stop:
        device_voltages.main(["--scope", "xdut", "--folder", str(folder)])
    assert stop.value.code != 0
    write_raw(folder / "stress.raw", NODES)
    with pytest.raises(SystemExit) as stop:
        device_voltages.main(["--scope", "xnone", "--folder", str(folder)])
    assert stop.value.code != 0
    device_voltages.main(["--scope", "xdut", "--folder", str(folder), "--from", "0.5e-9"])
    printed = capsys.readouterr().out
    assert "stress_v = 1.4500" in printed
    assert "junction_v = 0.1500" in printed
