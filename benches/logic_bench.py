#!/usr/bin/env python3
"""Logic bench: the SAR logic's self-checking testbench in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_MODELS = [CELL_VERILOG / "sg13g2_stdcell.v", CELL_VERILOG / "sg13g2_udp.v"]
TIMEOUT_S = 300
FINISHED = re.compile(r"\$finish called at")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        for name in names:
            if not re.match(rf"{name}\b", line):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line)
            if not match or name in values:
                raise BenchError(f"garbled figure line: {line!r}")
            values[name] = int(match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    return values


def finished(text):
    return FINISHED.search(text) is not None


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(value)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(folder, name, top, sources, names):
    """Compile and run one testbench, and return its figures and its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")

    # the kit's specify blocks are left out, which Icarus reports once a cell
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-gno-specify", "-o", str(image), "-s", top] + [str(s) for s in sources]
    with open(folder / f"{name}_compile.log", "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name} (see {folder / f'{name}_compile.log'})")

    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish within {TIMEOUT_S} s")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped on {name} with exit code {result.returncode} (see {log})")
    if not finished(text):
        raise BenchError(f"{name} ended without $finish (see {log})")
    return read_figures(text, names), text


def main():
    try:
        folder = run_folder()
        sources = [ROOT / "tb" / "sar_logic_tb.sv", ROOT / "rtl" / "sar_logic.sv"] + CELL_MODELS
        values, text = simulate(folder, "logic_bench", "sar_logic_tb", sources, ("failures", "conversions"))
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")

    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"failures = {values['failures']}")
    print(f"conversions = {values['conversions']}")


if __name__ == "__main__":
    main()
