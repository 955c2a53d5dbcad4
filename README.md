# noughtdriftsar: 10-bit 2 MS/s SAR ADC on IHP SG13G2

A fully differential 10-bit successive-approximation ADC with merged-capacitor switching, for the
phase-current channels of a motor-drive chip. It runs from one 1.2 V supply (1.08 to 1.32 V) over
-40 to 125 C, with sg13_lv devices only. The bench supplies a 1.0 V reference and a 0.5 V common mode,
so the full scale is 2.0 Vpp differential and one LSB is 1.953 mV. A conversion takes 13 cycles of a
26 MHz clock.

The input is sampled onto the top plates of two binary cap_cmim arrays through bootstrapped switches.
Every bottom plate starts at vcm, so the first decision needs no DAC step, and after each decision the
two bottom plates of one capacitor move in opposite directions (one to vrefp, the other to avss). The
top-plate common mode therefore stays at the input's. Capacitor 5 is tied across while tracking and
holds no input charge, which gives the DAC about 32 units of margin beyond the input range on each side.

```
 vinp ──[bootstrap_switch]── topp ──┬────────────────┐
                                    │ cdac, P half   ├──[comparator]── dec ──┐
 vinn ──[bootstrap_switch]── topn ──┼────────────────┘        ▲ cmp_clk      │
            ▲ track                 │ cdac, N half            │              ▼
            │                 bottom plates, 2 x 9     ┌──────┴──────────────────┐
            │                       ▲                  │ sar_logic (std cells)   │◄── clk, rst_n
            │               [dac_driver] x 18 ◄────────┤ hi[8:0], lo[8:0]        │──► dout[9:0], dvalid
            └───────────────────────┼──────────────────┤ track                   │
          vrefp, vcm, avdd, dvdd [decap]               └─────────────────────────┘
```

## Results

Figures from single-bench runs (`signoff sim signoff/sar_adc.toml BENCH --corner CORNER`) and from the
whole sign-off run of 2026-12-25 on a clean clone (sampler, switch stress and power), worst corner
first where several were run.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| converts_typical (ramp code error after gain and offset) | at most 1 LSB | 0.29 LSB, end codes 13 and 1010 | typical | transistors and synthesised logic |
| converts (every corner) | at most 1 LSB | not simulated by the sign-off away from typical (it asks for `spice/sar_logic.sp`); a single-bench run stopped with "timestep too small" at 1.49 us | slow_cold | transistors and synthesised logic |
| first_code_after_reset | conversion 2 | 2 | typical | transistors and synthesised logic |
| dac_settling | at most 20 ns | 5.86 ns | slow_cold | schematic array, transistor drivers |
| sampler_thd | at most -70 dBc | -31.5 dBc (typical -62.2, fast -69.2, fast_hot -52.3; slow_cold stopped with "timestep too small") | slow | schematic |
| comparator_noise | at most 0.25 LSB rms | 0.128 LSB rms | fast, 125 C | schematic, estimate from .noise |
| comparator_delay (project row) | at most 15 ns | 12.84 ns | slow_cold | schematic |
| tie_leak (project row) | at most 1000 pA | 0.15 pA | fast_hot | schematic |
| driver_stress (project row) | at most 1.32 V | 1.85 V | fast | schematic |
| switch_stress (project row) | at most 1.32 V | 1.44 V | fast | schematic |
| power | at most 250 uW | 61.0 uW (analog 21.6, logic 37.1, vrefp 2.4) | typical | transistors and synthesised logic |
| sndr, sfdr, dnl, inl, model_agreement | | no figure, the model is not built | | model |

The ramp at typical ran for 54 minutes on one thread (wall time, with all 8 cores busy), against the 8
minutes of CPU planned for it.

## Setup and use

The kit (IHP SG13G2 under `$PDK_ROOT`, default `/opt/pdk`), ngspice 45, Yosys and `signoff` must be
installed. The project's Python packages are in `requirements.txt`.

```
python3 -m pip install -r requirements.txt && make ramp    # the whole converter on a ramp at typical
make test                                                  # pytest, then the whole sign-off
```

The ramp bench starts from reset, discards the first conversion as the logic does, and converts four
codes on a differential ramp from -1.0 V to +1.0 V. It prints each code and its input, and the largest
code error after a best-fit gain and offset.

`make ramp` synthesises the logic, writes it out as a transistor netlist and runs the ramp bench at
typical. `make test` is what CI runs (`.ci/run` installs the packages first).

## Sign-off

The project needs `signoff`, the sign-off command, which is installed on the build machines and is not
part of this repository. `signoff run signoff/sar_adc.toml` runs every bench at the corners of its rows
and holds each figure to the specification's limits, which sit in `signoff/sar_adc.limits.toml` as an
exact copy of the locked file. Only a last line of SIGNOFF PASS is signed off. While rows are open the
run ends in SIGNOFF OPEN, and `signoff/pending` lists each open row with its best figure and reason.

A whole run simulates every bench at the corners of its rows, several at once. On a clean clone on
2026-12-25 `.ci/run` took 3,114 s on 8 cores after installation and ended in SIGNOFF OPEN. The ramp ran
at typical only, since the sign-off did not simulate it at the other corners (see below). With the ramp
at all five corners, each about an hour of CPU, CI will take longer still.

## What is not built or not met

- The numpy model is not built, so the model rows (SNDR, SFDR, DNL, INL and the two stretch rows) and the
  agreement between the model and the transistors have no figure yet.
- The logic has no self-checking bench, no Icarus reset test and no OpenROAD flow yet, so its three
  flow rows and its three bench rows have no figure.
- The array is not drawn. The settling row runs on the schematic array with estimated wire loads.
- None of the four planted faults is built, because each waits for the part that must catch it.
- The driver stress row (a project row) is not met: some driver nodes overshoot the 1.32 V device
  limit at fast (see the design notes).
- The ramp bench needs far more CPU than the 8 minutes planned for it, and CI takes far longer than the
  30 minutes aimed at.
- The ramp does not run at the corners other than typical in the sign-off, which asks there for a
  schematic of the logic at `spice/sar_logic.sp` while the configuration gives the logic only as a
  built netlist. At slow_cold a single-bench run stopped with "timestep too small".
- The sampler's THD misses the specification at every corner, and the sampler stops with "timestep too
  small" at slow_cold.
- The specification asks for the LU.b and wide-metal spacing rules to be measured by a script of the
  project's own as well. The sign-off's DRC deck judges both and the project writes no check that the
  sign-off makes, so that script is not written.

Each open row is listed with its reason in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; `cdac.sp` is written by `gen_cdac.py` |
| rtl/ | SAR logic in SystemVerilog |
| flow/ | Yosys synthesis script and the script that writes the logic as a SPICE subcircuit |
| benches/ | ngspice decks, their post scripts and the bench environment |
| model/ | spectrum and linearity code used by the benches |
| sizing/ | gm/ID and delay table generators and the generated tables |
| signoff/ | locked limits copy, the sign-off configuration and the pending list |
| tests/ | pytest tests |
| doc/ | design review table and design notes |
