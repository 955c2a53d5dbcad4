import subprocess

import pytest

from benches import logic_bench, logic_reset

FINISH = "tb/sar_logic_tb.sv:253: $finish called at 853583240 (1ps)"
BENCH_OUTPUT = [
    "FAIL at 675.05 ns, phase 25: dvalid 1, expected 0",
    "failures = 1",
    "conversions = 1682",
    FINISH,
]
RESET_OUTPUT = ["UNKNOWN dout[3]", "unknown_outputs = 1", FINISH]


@pytest.fixture
def icarus(monkeypatch, tmp_path):
    """Stands in for iverilog and vvp, which prints the lines that a test puts in output."""
    output = []

    def run(command, **options):
        if command[0] == "vvp":
            return subprocess.CompletedProcess(command, 0, stdout="\n".join(output) + "\n", stderr="")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setattr(logic_bench.subprocess, "run", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    cells = tmp_path / "cells.v"
    cells.write_text("")
    netlist = tmp_path / "sar_logic.v"
    netlist.write_text("")
    monkeypatch.setattr(logic_bench, "CELL_MODELS", [cells])
    monkeypatch.setattr(logic_reset, "CELL_MODELS", [cells])
    monkeypatch.setattr(logic_reset, "NETLIST", netlist)
    return output


def printed(capsys):
    return capsys.readouterr().out.splitlines()


def fails(main):
    with pytest.raises(SystemExit) as stop:
        main()
    assert stop.value.code not in (0, None)


def test_bench_passes_figures(icarus, capsys):
    icarus.extend(BENCH_OUTPUT)
    logic_bench.main()
    lines = printed(capsys)
    assert "failures = 1" in lines
    assert "conversions = 1682" in lines


@pytest.mark.parametrize("changed, line", [
    ("conversions = 1682", None),
    ("failures = 1", None),
    ("failures = 1", "failures = many"),
    ("failures = 1", "failures = -1"),
    ("conversions = 1682", "conversions = 1682.5"),
    ("conversions = 1682", "conversions = 1682 1682"),
])
def test_bench_fails_on_missing_or_garbled_figure(icarus, changed, line):
    icarus.extend(BENCH_OUTPUT)
    index = icarus.index(changed)
    if line is None:
        del icarus[index]
    else:
        icarus[index] = line
    fails(logic_bench.main)


def test_bench_fails_on_repeated_figure(icarus):
    icarus.extend(BENCH_OUTPUT)
    icarus.insert(1, "failures = 0")
    fails(logic_bench.main)


def test_bench_fails_without_finish(icarus):
    icarus.extend(BENCH_OUTPUT[:-1])
    fails(logic_bench.main)


def test_reset_adds_both_runs(icarus, capsys):
    icarus.extend(RESET_OUTPUT)
    logic_reset.main()
    lines = printed(capsys)
    assert "unknown_outputs = 2" in lines
    assert "rtl: UNKNOWN dout[3]" in lines


@pytest.mark.parametrize("line", [None, "unknown_outputs = ", "unknown_outputs = 0.0", "unknown_outputs: 0"])
def test_reset_fails_on_missing_or_garbled_figure(icarus, line):
    icarus.extend(RESET_OUTPUT)
    if line is None:
        del icarus[1]
    else:
        icarus[1] = line
    fails(logic_reset.main)


def test_reset_fails_without_netlist(icarus, monkeypatch, tmp_path):
    icarus.extend(RESET_OUTPUT)
    monkeypatch.setattr(logic_reset, "NETLIST", tmp_path / "missing.v")
    fails(logic_reset.main)
