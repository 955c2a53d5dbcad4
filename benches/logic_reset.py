#!/usr/bin/env python3
"""Reset test of the SAR logic in Icarus, on the RTL and on the synthesised netlist."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic_bench import CELL_MODELS, BenchError, run_folder, simulate  # noqa: E402

BENCH = ROOT / "tb" / "sar_logic_reset_tb.sv"
RTL = ROOT / "rtl" / "sar_logic.sv"
NETLIST = ROOT / "build" / "sar_logic.v"


def main():
    try:
        folder = run_folder()
        if not NETLIST.is_file():
            raise BenchError(f"{NETLIST} is missing; build it with make rtl")
        if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
            raise BenchError(f"{NETLIST} is older than {RTL}; rebuild it with make rtl")
        counts = {}
        for name, design in (("rtl", RTL), ("netlist", NETLIST)):
            values, text = simulate(folder, f"logic_reset_{name}", "sar_logic_reset_tb", [BENCH, design] + CELL_MODELS,
                                    ("unknown_outputs",))
            counts[name] = values["unknown_outputs"]
            for line in text.splitlines():
                if line.startswith("UNKNOWN"):
                    print(f"{name}: {line}")
    except BenchError as error:
        sys.exit(f"logic_reset: {error}")

    print(f"unknown output bits: {counts['rtl']} in the RTL, {counts['netlist']} in the netlist")
    print(f"unknown_outputs = {counts['rtl'] + counts['netlist']}")


if __name__ == "__main__":
    main()
