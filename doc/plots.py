#!/usr/bin/env python3
"""Writes the datasheet's plots and results table from a sign-off run: make plots RUN="..."."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from model import converter, linearity, metrics, runs  # noqa: E402

LSB_V = 2.0 / 1024
SETTLE_CORNER = "slow_cold"
SETTLE_EDGE_S = 5e-9 + 3 * 38.46e-9 + 0.15e-9  # control edge of the first switched step in benches/settle.sp
LAYOUT_LAYERS = {  # (layer, datatype): colour, in drawing order
    (10, 0): "#c94f7c",  # Metal2
    (30, 0): "#4bb36b",  # Metal3
    (50, 0): "#3d7ee8",  # Metal4
    (67, 0): "#8c8c8c",  # Metal5, bottom plates
    (36, 0): "#e8a33d",  # MIM
    (126, 0): "#b07cd8",  # TopMetal1, top plates
    (134, 0): "#5a3a78",  # TopMetal2, top-plate trunks
}

def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def model_runs(spec):
    runs = {}
    for path in sorted((spec / "model").glob("*/model.json")):
        runs[path.parent.name] = json.loads(path.read_text())
    if not runs:
        sys.exit(f"plots: no model.json under {spec / 'model'}; run the sign-off first")
    return runs


def seeded(run, index):
    base = converter.Parameters(**{**run["parameters"], "bit_weights_units": tuple(run["parameters"]["bit_weights_units"])})
    return model_bench.seeded_parameters(base, np.array(run["weight_errors_units"][index]), run["comparator_offsets_v"][index])


def worst(runs, figure, lowest):
    """Corner and seed index of the worst value of a figure over every corner and seed."""
    pick = min if lowest else max
    return pick(((corner, index) for corner, run in runs.items() for index in range(len(run["seeds"]))),
                key=lambda key: runs[key[0]]["figures"][figure][key[1]])


def spectrum(runs):
    corner, index = worst(runs, "sndr_db", lowest=True)
    run = runs[corner]
    seed = run["seeds"][index]
    rng = np.random.default_rng(seed)
    codes = converter.convert(*model_bench.tone(), seeded(run, index), rng)
    power = metrics.power_spectrum(codes)
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
    frequency = np.arange(power.size) * model_bench.RATE_HZ / model_bench.TONE_POINTS / 1e3

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(frequency, decibels, linewidth=0.6, color="#1f4e9a")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_title(f"model, {corner}, seed {seed}: SNDR {metrics.sndr_db(codes, model_bench.TONE_BIN):.1f} dB, "
                   f"SFDR {metrics.sfdr_dbc(codes, model_bench.TONE_BIN):.1f} dBc", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "model_spectrum.png")


def linearity_plot(runs):
    corner, index = worst(runs, "dnl_lsb", lowest=False)
    run = runs[corner]
    seed = run["seeds"][index]
    parameters = seeded(run, index)
    rng = np.random.default_rng(seed)
    converter.convert(*model_bench.tone(), parameters, rng)  # the tone comes first from the seed's stream
    dnl, inl = linearity.ramp_dnl_inl(converter.convert(*model_bench.ramp(parameters), parameters, rng))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    codes = np.arange(dnl.size)
    upper.plot(codes, dnl, linewidth=0.6, color="#1f4e9a")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.6, color="#9a1f4e")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"model, {corner}, seed {seed}: DNL {np.nanmax(np.abs(dnl)):.2f} LSB, "
                    f"INL {np.nanmax(np.abs(inl)):.2f} LSB", fontsize=9)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "model_linearity.png")


def settling(spec):
    path = spec / "settle" / SETTLE_CORNER / "settle_step.txt"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the sign-off first")
    record = metrics.read_columns(path, 2)
    time, difference = record[:, 0], record[:, 1]
    window = (time > SETTLE_EDGE_S - 1e-9) & (time < SETTLE_EDGE_S + 19e-9)
    final = np.interp(SETTLE_EDGE_S + 38.46e-9 - 0.3e-9, time, difference)
    error = np.abs(difference[window] - final) / LSB_V

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.semilogy((time[window] - SETTLE_EDGE_S) * 1e9, np.maximum(error, 1e-3), linewidth=0.8, color="#1f4e9a")
    axes.axhline(0.5, color="#9a1f4e", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the control edge (ns)")
    axes.set_ylabel("|top-plate error| (LSB)")
    axes.set_title(f"first switched DAC step, extracted array, transistor drivers, {SETTLE_CORNER}", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, "settle_step.png")


def layout(gds):
    if not gds.is_file():
        sys.exit(f"plots: {gds} is missing; run make layout first")
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(6.4, 5.2))
    for (layer, datatype), colour in LAYOUT_LAYERS.items():
        for polygon in top.get_polygons(layer=layer, datatype=datatype):
            axes.fill(*polygon.points.T, color=colour, alpha=0.55, linewidth=0)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("cdac as drawn: MIM units (orange) on Metal5, bit lines on Metal2 to Metal4", fontsize=9)
    figure.tight_layout()
    save(figure, "cdac_layout.png")


CORNERS = ("typical", "slow", "slow_cold", "fast", "fast_hot")
TRANSISTORS = "transistors, extracted array"
MODEL = "model, block runs on the extracted array"
SIMULATED_AS = {
    "converts_typical": TRANSISTORS + ", logic co-simulated",
    "converts": TRANSISTORS + ", logic co-simulated",
    "model_agreement": "model against " + TRANSISTORS,
    "sndr": MODEL, "sfdr": MODEL, "dnl": MODEL, "inl": MODEL, "sndr_stretch": MODEL, "sfdr_stretch": MODEL,
    "sampler_thd": TRANSISTORS,
    "dac_settling": TRANSISTORS,
    "comparator_noise": "transistors, .noise estimate at 125 C",
    "power": TRANSISTORS + ", logic as transistors",
    "logic_bench": "RTL in Icarus", "logic_bench_length": "RTL in Icarus",
    "logic_reset": "RTL and synthesised netlist in Icarus",
    "flow_routing": "OpenROAD", "flow_setup": "OpenROAD, slow and fast Liberty",
    "flow_hold": "OpenROAD, slow and fast Liberty",
}


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return " and ".join(bounds) + f" {row.get('unit', '')}".rstrip()


def results(spec, run):
    """The locked rows with every corner's figure from the run's values.csv, as an RST table."""
    path = spec / "values.csv"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the sign-off first")
    values = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            values[(entry["row"], entry["where"].split()[0].rstrip(","))] = float(entry["value"])
    rows = tomllib.loads((ROOT / "signoff" / "sar_adc.limits.toml").read_text())["spec"]

    header = ["Row", "Limit", *CORNERS, "Simulated as"]
    lines = [".. Generated by doc/plots.py from the values.csv of a sign-off run; do not edit.", "",
             f"Figures from {run}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for index, cells in enumerate([header] + [None] * len(rows)):
        if cells is None:
            row = rows[index - 1]
            figures = [values.get((row["name"], corner)) for corner in CORNERS]
            if all(figure is None for figure in figures):
                sys.exit(f"plots: the run has no figure of {row['name']}")
            cells = [row["name"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row)]
            cells += ["" if figure is None else f"{figure:.4g}" for figure in figures]
            cells.append(SIMULATED_AS[row["name"]])
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    (ROOT / "doc" / "results.rst").write_text("\n".join(lines) + "\n")
    print("wrote doc/results.rst")


def transfer(spec, run):
    """Codes at -1.0 and +1.0 V from the ramp at each corner, the input-referred LSB and the range's cost."""
    lines = [".. Generated by doc/plots.py from the ramp logs of a sign-off run; do not edit.", "",
             f"Figures from {run}, ramp bench (transistors, extracted array, logic co-simulated).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code at -1.0 V", "     - Code at +1.0 V", "     - Input LSB (mV)",
             "     - Codes beyond -1.0 V", "     - Codes beyond +1.0 V", "     - Full-scale tone against 1024 codes (dB)"]
    for corner in CORNERS:
        log = spec / "ramp" / corner / "command.log"
        if not log.is_file():
            sys.exit(f"plots: {log} is missing; run the sign-off first")
        try:
            low, high = (runs.measured(log.read_text(), name) for name in ("code_at_min", "code_at_max"))
        except runs.RunError as error:
            sys.exit(f"plots: {log}: {error}")
        span = high - low
        lines += [f"   * - {corner}", f"     - {low:.0f}", f"     - {high:.0f}", f"     - {2000 / span:.3f}",
                  f"     - {low:.0f}", f"     - {1023 - high:.0f}", f"     - {20 * np.log10(span / 1024):.2f}"]
    (ROOT / "doc" / "transfer.rst").write_text("\n".join(lines) + "\n")
    print("wrote doc/transfer.rst")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=ROOT / "build" / "signoff" / "sar_adc" / "spec", type=Path,
                        help="the spec folder of a sign-off run of signoff/sar_adc.toml")
    parser.add_argument("--gds", default=ROOT / "build" / "layout" / "cdac.gds", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the figures, for the results table")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        parser.error("name the run that made the figures with --run (make plots RUN=...)")
    results(arguments.spec, arguments.run)
    transfer(arguments.spec, arguments.run)
    runs = model_runs(arguments.spec)
    spectrum(runs)
    linearity_plot(runs)
    settling(arguments.spec)
    layout(arguments.gds)


if __name__ == "__main__":
    main()
