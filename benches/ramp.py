#!/usr/bin/env python3
"""Ramp command bench: the whole converter with its logic in co-simulation, at one corner."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conversions import conversions, read_record, report  # noqa: E402
from model import metrics  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC = ROOT / "build" / "logic_cosim.vvp"
CONVERSIONS = 6  # after the discarded first one
OUTPUT_RISE_S = 50e-12  # dac_bridge edge in benches/ramp.sp
SHORTEST_DELAY_S = 1e-12


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"ramp: {name} is not set")
    return value


def write_deck(folder, name, body, includes):
    lines = [body.splitlines()[0]]
    lines += [f".include {path}" for path in includes]
    lines += body.replace("$ROOT", str(ROOT)).splitlines()[1:]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, deck, log):
    with open(folder / log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    failure = re.search(r"(timestep too small|simulation\(s\) aborted|cannot open|error:.*)", text, re.IGNORECASE)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit code {result.returncode}"
        sys.exit(f"ramp: ngspice stopped in {deck.name}: {reason} (see {folder / log})")
    return text


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        sys.exit(f"ramp: {name} was not measured")
    return float(match.group(1))


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not LOGIC.is_file():
        sys.exit(f"ramp: {LOGIC} is missing; build it with make rtl")

    # flip-flop and buffer delay at this corner
    deck = write_deck(folder, "flop_delay.sp", (ROOT / "benches" / "flop_delay.sp").read_text(), [header, kit])
    text = simulate(folder, deck, "flop_delay.log")
    clock_to_output = (measured(text, "tcq_rise") + measured(text, "tcq_fall")) / 2
    buffer = (measured(text, "tbuf_rise") + measured(text, "tbuf_fall")) / 2
    delay = max(clock_to_output - buffer - OUTPUT_RISE_S / 2, SHORTEST_DELAY_S)
    print(f"flip-flop clock to output {clock_to_output * 1e9:.3f} ns, buffer {buffer * 1e9:.3f} ns")

    # whole converter; ngspice lowers the case of sim_args, so the logic is linked in under a lower-case name
    link = folder / LOGIC.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)
    body = (ROOT / "benches" / "ramp.sp").read_text()
    body = body.replace(".param period=", f".param bridge_delay={delay:.4e}\n.param period=", 1)
    deck = write_deck(folder, "ramp_run.sp", body, [header, netlist, kit])
    simulate(folder, deck, "ramp_run.log")
    # ngspice's rusage gives elapsed time only, so the CPU time is that of the finished children
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        pairs = conversions(read_record(folder / "ramp.txt"), vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"ramp: {error}")
    report(pairs, CONVERSIONS, "ramp")
    inputs = [pair[2] for pair in pairs]
    codes = [pair[3] for pair in pairs]
    print(f"bridge_delay_ns = {delay * 1e9:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"first_valid_conversion = {pairs[0][0]}")
    print(f"conversions = {len(pairs)}")
    print(f"code_at_min = {codes[0]}")
    print(f"code_at_max = {codes[-1]}")
    print(f"max_error_lsb = {metrics.ramp_error_lsb(inputs, codes):.4f}")


if __name__ == "__main__":
    main()
