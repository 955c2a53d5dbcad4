#!/usr/bin/env python3
"""Ramp command bench: the whole converter with its logic in co-simulation, at one corner."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conversions import conversions, read_record, report  # noqa: E402
from model import converter, metrics, parameters, runs  # noqa: E402

LOGIC = ROOT / "build" / "logic_cosim.vvp"
CONVERSIONS = 6  # after the discarded first one
OUTPUT_RISE_S = 50e-12  # dac_bridge edge in benches/ramp.sp
SHORTEST_DELAY_S = 1e-12
SLOPE_SPAN_S = 1e-9


def slopes(record, instants):
    """Differential input slope at each sampling instant, over 1 ns either side."""
    time = record[:, 0]
    differential = record[:, 1] - record[:, 2]
    after = np.interp(instants + SLOPE_SPAN_S, time, differential)
    before = np.interp(instants - SLOPE_SPAN_S, time, differential)
    return (after - before) / (2 * SLOPE_SPAN_S)


def main():
    # The model's block runs go alongside the transistor ramp, which they do not depend on.
    try:
        corner = parameters.Corner.from_environment()
        with ThreadPoolExecutor(1) as pool:
            model_runs = pool.submit(parameters.measure, corner.in_folder("model"), noise=False, workers=2)
            transistor_ramp(corner)
            model = model_runs.result().parameters
    except runs.RunError as error:
        sys.exit(f"ramp: {error}")
    try:
        record = read_record(corner.folder / "ramp.txt")
        pairs = conversions(record, corner.vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"ramp: {error}")
    report(pairs, CONVERSIONS, "ramp")
    instants = np.array([pair[1] for pair in pairs])
    inputs = np.array([pair[2] for pair in pairs])
    codes = np.array([pair[3] for pair in pairs])

    # the model over the same sampled inputs, with its noise terms off
    parameters.describe(model)
    model_codes = converter.convert(inputs, slopes(record, instants), model)
    for code, model_code in zip(codes, model_codes):
        print(f"transistor code {code}, model code {model_code}")

    transistor_cpu = sum(cpu for deck, cpu in runs.CPU_S.items() if Path(deck).parent == corner.folder)
    print(f"cpu_s = {transistor_cpu:.1f}")
    print(f"model_cpu_s = {sum(runs.CPU_S.values()) - transistor_cpu:.1f}")
    print(f"first_valid_conversion = {pairs[0][0]}")
    print(f"conversions = {len(pairs)}")
    print(f"code_at_min = {codes[0]}")
    print(f"code_at_max = {codes[-1]}")
    print(f"max_error_lsb = {metrics.ramp_error_lsb(inputs, codes):.4f}")
    print(f"model_diff_lsb = {np.max(np.abs(model_codes - codes))}")


def transistor_ramp(corner):
    """The whole converter from reset, with bridge delays from the kit's flip-flop at the corner."""
    if not LOGIC.is_file():
        raise runs.RunError(f"{LOGIC} is missing; build it with make rtl")

    # flip-flop and buffer delay at this corner
    deck = runs.write_deck(corner.folder, "flop_delay.sp", (ROOT / "benches" / "flop_delay.sp").read_text(),
                           [corner.header, runs.kit_cells()])
    text = runs.simulate(corner.folder, deck, "flop_delay.log")
    clock_to_output = (runs.measured(text, "tcq_rise") + runs.measured(text, "tcq_fall")) / 2
    buffer = (runs.measured(text, "tbuf_rise") + runs.measured(text, "tbuf_fall")) / 2
    delay = max(clock_to_output - buffer - OUTPUT_RISE_S / 2, SHORTEST_DELAY_S)
    print(f"flip-flop clock to output {clock_to_output * 1e9:.3f} ns, buffer {buffer * 1e9:.3f} ns")
    print(f"bridge_delay_ns = {delay * 1e9:.4f}")

    # whole converter; ngspice lowers the case of sim_args, so the logic is linked in under a lower-case name
    link = corner.folder / LOGIC.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)
    body = (ROOT / "benches" / "ramp.sp").read_text()
    body = body.replace(".param period=", f".param bridge_delay={delay:.4e}\n.param period=", 1)
    deck = runs.write_deck(corner.folder, "ramp_run.sp", body, [corner.header, corner.netlist, runs.kit_cells()])
    runs.simulate(corner.folder, deck, "ramp_run.log")

if __name__ == "__main__":
    main()
