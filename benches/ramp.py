#!/usr/bin/env python3
"""Ramp command bench: the whole converter with its logic in co-simulation, at one corner."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conversions import conversions, plate_readings, read_record, report, top_plate_drift_v  # noqa: E402
from model import converter, metrics, parameters, runs  # noqa: E402

LOGIC = ROOT / "build" / "logic_cosim.vvp"
CONVERSIONS = 6  # after the discarded first one
OUTPUT_RISE_S = 50e-12  # dac_bridge edge in benches/ramp.sp
SHORTEST_DELAY_S = 1e-12
SLOPE_SPAN_S = 1e-9

# near-Nyquist tone in place of the ramp, 7 cycles in the 16 conversions from the first valid one
TONE_CORNERS = ("typical", "fast_hot")
TONE_CONVERSIONS = 16
TONE_CYCLES = 7
TONE_PARAMS = {"ramp": 0, "tone_fraction": 0.98, "tone_cycles": TONE_CYCLES, "tone_samples": TONE_CONVERSIONS,
               "stop": "8.62u"}
TONE_FREQUENCY_HZ = TONE_CYCLES / (TONE_CONVERSIONS * 13 * parameters.CLOCK_S)


def slopes(record, instants):
    """Differential input slope at each sampling instant, over 1 ns either side."""
    time = record[:, 0]
    differential = record[:, 1] - record[:, 2]
    after = np.interp(instants + SLOPE_SPAN_S, time, differential)
    before = np.interp(instants - SLOPE_SPAN_S, time, differential)
    return (after - before) / (2 * SLOPE_SPAN_S)


def main():
    # The model's block runs and the tone go alongside the ramp, and none of them depends on another.
    try:
        corner = parameters.Corner.from_environment()
        tone = runs.environment("SIGNOFF_CORNER") in TONE_CORNERS
        with ThreadPoolExecutor(2) as pool:
            model_runs = pool.submit(parameters.measure, corner.in_folder("model"), noise=False, workers=2)
            delay = bridge_delay(corner)
            tone_run = pool.submit(transistor_run, corner.in_folder("tone"), delay, TONE_PARAMS) if tone else None
            transistor_run(corner, delay, {})
            model = model_runs.result().parameters
            if tone_run:
                tone_run.result()
    except runs.RunError as error:
        sys.exit(f"ramp: {error}")
    parameters.describe(model)
    ramp_figures(corner, model)
    if tone:
        tone_figures(corner.folder / "tone", corner.vdd, corner.lsb_v, model)

    ramp_cpu, tone_cpu = folder_cpu_s(corner.folder), folder_cpu_s(corner.folder / "tone")
    print(f"cpu_s = {ramp_cpu:.1f}")
    if tone:
        print(f"tone_cpu_s = {tone_cpu:.1f}")
    print(f"model_cpu_s = {sum(runs.CPU_S.values()) - ramp_cpu - tone_cpu:.1f}")


def folder_cpu_s(folder):
    """CPU seconds of the finished ngspice runs made in one folder."""
    return sum(cpu for deck, cpu in runs.CPU_S.items() if Path(deck).parent == folder)


def sampled(folder, vdd, expected, bench):
    """Conversion numbers, sampling instants, sampled differential inputs and codes of a run."""
    try:
        record = read_record(folder / "ramp.txt")
        pairs = conversions(record, vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"{bench}: {error}")
    report(pairs, expected, bench)
    number, instants, inputs, codes = (np.array(column) for column in zip(*pairs))
    return record, number, instants, inputs, codes.astype(int)


def ramp_figures(corner, model):
    """Codes against the input after a best-fit gain and offset, and against the model with its noise off."""
    record, number, instants, inputs, codes = sampled(corner.folder, corner.vdd, CONVERSIONS, "ramp")
    model_codes = converter.convert(inputs, slopes(record, instants), model)
    for code, model_code in zip(codes, model_codes):
        print(f"transistor code {code}, model code {model_code}")
    print(f"first_valid_conversion = {number[0]}")
    print(f"conversions = {len(codes)}")
    print(f"code_at_min = {codes[0]}")
    print(f"code_at_max = {codes[-1]}")
    print(f"max_error_lsb = {metrics.ramp_error_lsb(inputs, codes):.4f}")
    print(f"model_diff_lsb = {np.max(np.abs(model_codes - codes))}")
    print(f"top_plate_drift_lsb = {plate_drift_v(corner.folder, instants, corner.vdd) / corner.lsb_v:.4f}")


def plate_drift_v(folder, instants, vdd):
    try:
        return top_plate_drift_v(metrics.read_columns(folder / "plates.txt", 4), instants, vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"ramp plates: {error}")


def tone_figures(folder, vdd, lsb_v, model):
    """Held samples and unquantized codes of the tone, and the model's over the same inputs and slopes.

    A record of 16 codes has a quantization floor near -70 dBc in every bin, so each conversion's
    code is rebuilt without quantization from decisions 9 to 1 and the residue at the last strobe.
    """
    record, _, instants, inputs, codes = sampled(folder, vdd, TONE_CONVERSIONS, "ramp tone")
    try:
        plates = metrics.read_columns(folder / "plates.txt", 4)
        held, residue = plate_readings(plates, instants, vdd)
        drift = top_plate_drift_v(plates, instants, vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"ramp tone: {error}")
    upper = (codes[None, :] >> np.arange(1, converter.BITS)[:, None]) & 1
    unquantized = converter.rebuilt_code(upper, residue / converter.top_plate_lsb_v(model))
    input_slopes = slopes(record, instants)
    model_unquantized = converter.unquantized_code(inputs, input_slopes, model)
    model_codes = converter.convert(inputs, input_slopes, model)
    for values in zip(instants, inputs, held, codes, unquantized, model_codes, model_unquantized):
        print("tone sample at {:8.2f} ns: input {:9.3f} mV, held {:9.3f} mV, code {}, unquantized {:9.3f}, "
              "model code {}, model unquantized {:9.3f}".format(values[0] * 1e9, values[1] * 1e3, values[2] * 1e3,
                                                                 *values[3:]))
    print(f"tone_held_thd_dbc = {metrics.thd_dbc(held, TONE_CYCLES):.2f}")
    print(f"tone_held_hd3_dbc = {metrics.harmonic_dbc(held, TONE_CYCLES, 3):.2f}")
    print(f"tone_converted_thd_dbc = {metrics.thd_dbc(unquantized, TONE_CYCLES):.2f}")
    print(f"tone_converted_hd3_dbc = {metrics.harmonic_dbc(unquantized, TONE_CYCLES, 3):.2f}")
    print(f"tone_model_thd_dbc = {metrics.thd_dbc(model_unquantized, TONE_CYCLES):.2f}")
    print(f"tone_model_rms_lsb = {metrics.fitted_difference_rms(model_unquantized, unquantized):.4f}")
    print(f"tone_model_diff_lsb = {np.max(np.abs(model_codes - codes))}")
    print(f"tone_residual_lsb = {metrics.sine_fit_rms(instants, codes, TONE_FREQUENCY_HZ):.4f}")
    print(f"tone_top_plate_drift_lsb = {drift / lsb_v:.4f}")


def bridge_delay(corner):
    """Co-simulation output delay: the kit's flip-flop clock to output less its buffer, at the corner."""
    if not LOGIC.is_file():
        raise runs.RunError(f"{LOGIC} is missing; build it with make rtl")
    deck = runs.write_deck(corner.folder, "flop_delay.sp", (ROOT / "benches" / "flop_delay.sp").read_text(),
                           [corner.header, runs.kit_cells()])
    text = runs.simulate(corner.folder, deck, "flop_delay.log")
    clock_to_output = (runs.measured(text, "tcq_rise") + runs.measured(text, "tcq_fall")) / 2
    buffer = (runs.measured(text, "tbuf_rise") + runs.measured(text, "tbuf_fall")) / 2
    delay = max(clock_to_output - buffer - OUTPUT_RISE_S / 2, SHORTEST_DELAY_S)
    print(f"flip-flop clock to output {clock_to_output * 1e9:.3f} ns, buffer {buffer * 1e9:.3f} ns")
    print(f"bridge_delay_ns = {delay * 1e9:.4f}")
    return delay


def transistor_run(corner, delay, params):
    """The whole converter from reset in the corner's folder, on the ramp or with params set."""
    # ngspice lowers the case of sim_args, so the logic is linked in under a lower-case name
    link = corner.folder / LOGIC.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)
    body = (ROOT / "benches" / "ramp.sp").read_text()
    body = body.replace(".param period=", f".param bridge_delay={delay:.4e}\n.param period=", 1)
    body = runs.with_params(body, **params)
    deck = runs.write_deck(corner.folder, "ramp_run.sp", body, [corner.header, corner.netlist, runs.kit_cells()])
    runs.simulate(corner.folder, deck, "ramp_run.log")


if __name__ == "__main__":
    main()
