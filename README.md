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

RESULTS_TABLE

## Setup and use

The kit (IHP SG13G2 under `$PDK_ROOT`, default `/opt/pdk`), ngspice 45, Yosys and `signoff` must be
installed. The project's Python packages are in `requirements.txt`.

```
python3 -m pip install -r requirements.txt && make ramp    # the whole converter on a ramp at typical
make test                                                  # pytest, then the whole sign-off
```

`make ramp` synthesises the logic, writes it out as a transistor netlist and runs the ramp bench at
typical. `make test` is what CI runs (`.ci/run` installs the packages first).

## Sign-off

The project needs `signoff`, the sign-off command, which is installed on the build machines and is not
part of this repository. `signoff run signoff/sar_adc.toml` runs every bench at the corners of its rows
and holds each figure to the specification's limits, which sit in `signoff/sar_adc.limits.toml` as an
exact copy of the locked file. Only a last line of SIGNOFF PASS is signed off. While rows are open the
run ends in SIGNOFF OPEN, and `signoff/pending` lists each open row with its best figure and reason.

CI_TIME

## What is not built or not met

NOT_BUILT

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
