# noughtdriftsar: 10-bit 2 MS/s SAR ADC on IHP SG13G2

A fully differential 10-bit successive-approximation ADC with merged-capacitor switching, for the
phase-current channels of a motor-drive chip. It runs from one 1.2 V supply (1.08 to 1.32 V) over
-40 to 125 C, with sg13_lv devices only. The bench supplies a 1.0 V reference and a 0.5 V common mode,
so the full scale is 2.0 Vpp differential. One LSB of the DAC is 1.953 mV, and ±1.0 V spans about 967
codes, so one code at the input is about 2.07 mV (the datasheet gives the transfer at each corner). A
conversion takes 13 cycles of a 26 MHz clock.

The input is sampled onto the top plates of two binary cap_cmim arrays through bootstrapped T switches.
Each array has 511 units of 3.5 um by 3.5 um and a dummy (9.7 pF a side). The unit is sized so that
the kit's capacitor mismatch leaves the stretch SFDR of 72 dBc 1 dB of margin at every corner (design
notes, "Stretch SFDR at the 1.6 um unit").
Every bottom plate starts at vcm, so the first decision needs no DAC step, and after each decision the
two bottom plates of one capacitor move in opposite directions (one to vrefp, the other to avss). The
top-plate common mode therefore stays at the input's. Capacitor 5 is tied across while tracking and
holds no input charge, which gives the DAC about 32 units of margin beyond the input range on each side.
One driver serves each capacitor pair, and at the end of a conversion it shorts the pair's two plates
before it closes them onto vcm.

```
 vinp ──[bootstrap_switch]── topp ──┬────────────────┐
                                    │ cdac, P half   ├──[comparator]── dec ──┐
 vinn ──[bootstrap_switch]── topn ──┼────────────────┘        ▲ cmp_clk      │
            ▲ track                 │ cdac, N half            │              ▼
            │                 bottom plates, 2 x 9     ┌──────┴──────────────────┐
            │                       ▲                  │ sar_logic (std cells)   │◄── clk, rst_n
            │               [dac_driver] x 9 ◄─────────┤ hi[8:0], lo[8:0]        │──► dout[9:0], dvalid
            └───────────────────────┼──────────────────┤ track                   │
          vrefp, vcm, avdd, dvdd [decap]               └─────────────────────────┘
```

## Results

Every figure below is from the sign-off run in CI on a clean clone of commit 37324b7, 2026-12-26
(`.ci/run`, which runs `signoff run signoff/cdac.toml` and `signoff run signoff/sar_adc.toml`). The
datasheet (`doc/datasheet.rst`) gives every locked row at every corner. "Worst" is the worst corner of
the row's corners. Transistor figures are simulated from the hand-written netlists; wherever a bench
holds the array, the array is its layout extraction. Model figures are the worst of 40 mismatch seeds.
Code errors are in output codes (about 2.07 mV at the input), and noise, offset, droop and weights in
the DAC's LSB of 1.953 mV.

| Row | Limit | Result | Corners | Simulated as |
|---|---|---|---|---|
| power | at most 250 uW | 83.5 uW: analog 32.0, logic 41.5, vrefp 9.8, vcm 0.09 | typical | transistors, logic as transistors |
| converts_typical | at most 1 LSB | 0.30 LSB, end codes 28 and 995 at -1.0 and +1.0 V | typical | transistors, logic in co-simulation |
| converts | at most 1 LSB | worst 0.46 LSB (fast_hot); typical 0.30, slow 0.30, slow_cold 0.30, fast 0.40 | all five | transistors, logic in co-simulation |
| model_agreement | at most 1 LSB | 0 LSB at every corner | all five | model against transistors |
| sndr | at least 57.5 dB | worst 60.47 dB (fast_hot); typical 60.87 | all five | model |
| sfdr | at least 66 dBc | worst 74.05 dBc (slow); typical 74.86 | all five | model |
| dnl | at most 0.6 LSB | worst 0.17 LSB (slow) | all five | model |
| inl | at most 1.0 LSB | worst 0.25 LSB (fast_hot) | all five | model |
| sndr_stretch | at least 59.5 dB | met, worst 60.47 dB | all five | model |
| sfdr_stretch | at least 72 dBc | met, worst 74.05 dBc (slow); 74.39 to 74.94 elsewhere | all five | model |
| sampler_thd | at most -70 dBc | worst -80.67 dBc (slow_cold); typical -81.69 | all five | transistors, extracted array |
| dac_settling | at most 20 ns | worst 10.79 ns (slow_cold); typical 8.36 | all five | transistors, extracted array |
| comparator_noise | at most 0.25 LSB rms | worst 0.121 LSB rms (fast, 125 C) | all five at 125 C | transistors, estimate from .noise |
| logic_bench, logic_bench_length | no failure, at least 1,024 conversions | 0 failures in 1,682 conversions | | RTL in Icarus |
| logic_reset | no unknown output | 0 | | RTL and netlist in Icarus |
| flow_routing, flow_setup, flow_hold | no violation, no negative slack | 0 violations, setup slack 0.49 ns, hold slack 0.12 ns | slow and fast Liberty | OpenROAD |
| top_plate_drift (project) | at most 0.05 LSB | worst 0.0049 LSB (fast); 0.0032 to 0.0039 elsewhere | all five | transistors, logic in co-simulation |
| tone_held_thd (project) | at most -76 dBc | -80.99 dBc (typical), -81.31 dBc (fast_hot) | typical, fast_hot | transistors, logic in co-simulation |
| tone_converted_thd (project) | at most -76 dBc | -79.46 dBc (typical), -80.04 dBc (fast_hot) | typical, fast_hot | transistors, logic in co-simulation |
| tone_model_rms (project) | at most 0.1 LSB rms | 0.0032 (typical), 0.0169 (fast_hot) | typical, fast_hot | model against transistors |
| tone_model_diff (project) | at most 1 LSB | 0 (typical), 1 (fast_hot) | typical, fast_hot | model against transistors |
| sampler_margin (project) | at most -80 dBc | worst -80.67 dBc (slow_cold); -80.77 to -84.05 elsewhere | all five | transistors, extracted array |
| weight_error_units (project) | at most 0.02 units | 0.0058 (typical), 0.0053 (slow), 0.0064 (fast) | typical, slow, fast | extracted array, schematic switches and comparator |
| first_code_after_reset (project) | conversion 2 | 2 | typical | transistors, logic in co-simulation |
| comparator_delay (project) | at most 15 ns | 12.84 ns | slow_cold | transistors |
| transistor_logic (project) | at most 1 LSB | 0.29 LSB over three conversions | typical | transistors, logic as transistors |
| comparator_offset (project) | sigma at most 3 LSB | 1.39 LSB (typical), 1.05 LSB (slow_cold), 12 seeds | typical, slow_cold | transistors |
| dac_mismatch (project) | at most 0.12 LSB rms, every seed | worst 0.035 LSB rms of 10 seeds | typical | transistor drivers, extracted array |
| dac_unit_sigma (project) | 0.229% to 0.343% | 0.263%, mean of 30 seeds | typical | extracted array |
| switch_ron (project) | at most 100 ohm | worst 32.2 ohm (slow); fast 16.4 | all five | transistors |
| hold (project) | at most 0.1 LSB | 0.077 LSB | fast_hot | transistors, extracted array |
| tie_leak (project) | at most 1000 pA | 0.0003 pA | fast_hot | transistors |
| switch_stress (project) | at most 1.32 V | 1.370 V (open, three attempts recorded) | fast | transistors, extracted array |
| switch_junction (project) | at most 0 V | 0.083 V forward (open, three attempts recorded) | fast | transistors, extracted array |
| driver_stress (project) | at most 1.32 V | 1.372 V (open, three attempts recorded) | fast | transistors, extracted array |
| driver_junction (project) | at most 0 V | 0.167 V forward (open, three attempts recorded) | fast | transistors, extracted array |
| driver_delay (project) | at most 1.5 ns | worst 1.35 ns (slow) | all five | transistors, extracted array |
| driver_plate_settling (project) | at most 16 ns | 13.19 ns | slow_cold | transistors, extracted array |
| driver_release_delay (project) | at least 1 ns | 1.80 ns | fast | transistors |
| driver_release_settling (project) | at most 19 ns | worst 9.99 ns (slow_cold) | all five | transistors, extracted array |
| top_plate_parasitic (array) | at most 2.5% | 0.59% typical, 0.54% slow, 0.65% fast; DRC clean, LVS match | typical, slow, fast | layout extraction |

The ramp and model commands measured the CPU time of each ngspice run they made (the operating system's
count for that child) in the same run. The ramp's transistor runs took 510 s at typical, 473 s at slow,
551 s at slow_cold, 547 s at fast and 430 s at fast_hot, and its near-Nyquist tone another 1,177 s at
typical and 1,012 s at fast_hot. The block runs that the ramp command makes for its model took 373 to
486 s a corner, and the model bench's own block runs 501 to 610 s a corner. The power run took 2,121 s
of wall time in the same run, beside the others. The three planted faults of the converter (the boost
capacitor of the sampling switch bypassed, two bit capacitors swapped in the array's port list, and
each decision registered into the wrong driver pair) failed switch_ron, dnl and logic_bench in the same
CI run, and the array's strap fault failed LVS, as they must.

## Setup and use

The kit (IHP SG13G2 under `$PDK_ROOT`, default `/opt/pdk`), ngspice 45 with its d_cosim code model and
Icarus support, Icarus Verilog, Yosys, OpenROAD-flow-scripts (`$FLOW_HOME`) and `signoff` must be
installed. The project's Python packages (numpy, pytest, gdstk, matplotlib) are in `requirements.txt`.

```
python3 -m pip install -r requirements.txt && make ramp    # the whole converter on a ramp at typical
make test                                                  # pytest, then the whole sign-off
make plots RUN="..."                                       # datasheet plots and results table
```

`make ramp` synthesises the logic, compiles it for co-simulation, draws the array and runs the ramp
bench at typical. It prints each code with its sampled input, the largest code error after a best-fit
gain and offset, the top plates' drift and the tone's figures, and judges the rows of the ramp bench.
Like `signoff sim`, it exits non-zero on any missed row, pending or not. The same ramp at typical,
run by `signoff sim signoff/sar_adc.toml ramp --corner typical` on the tree of commit faa6a45, met
every row of the ramp bench. Its longest run, the tone beside the ramp, took 1,036 s of CPU there, the
ramp's transient 467 s and the model's block runs 398 s.
`make test` is what CI runs
(`.ci/run` installs the packages first). `make plots` reads the run folders that the last
`signoff run signoff/sar_adc.toml` left in `build/signoff/sar_adc/spec` and writes the datasheet's
plots, `doc/results.rst` and `doc/transfer.rst`. RUN names that run in the tables.

## Simulating the whole converter

The ramp bench (`benches/ramp.py`, a command bench) runs every analog block as transistors and the
logic as its Yosys gate-level netlist in Icarus, inside ngspice through d_cosim. A buffer of the kit
at transistor level drives each of hi[8:0], lo[8:0], track and cmp_clk, and dec reaches the logic
through another, so the analog core sees real edges. Before each ramp the command measures the kit's
flip-flop and buffer at the corner (`benches/flop_delay.sp`) and sets the co-simulation's output delay
to the flip-flop's clock-to-output time less the buffer's. The converter then holds 30 MOS in each of
the nine drivers, 37 in each switch, 29 in the comparator, 4 in the decap and 4 in each of 21
boundary buffers, 461 in all. The ramp starts from reset, discards the first conversion as the logic
does, and converts six codes on a differential ramp from -1.0 V to +1.0 V.

A slow ramp cannot show what the converter does near Nyquist, so at typical and fast_hot the same
command runs a second transient from the same deck beside the ramp: a coherent 875 kHz tone at 0.98 of
full scale, 7 cycles in the 16 conversions from the first code that dvalid marks. Sixteen codes have a
quantization floor near -70 dBc in every bin, so the command reads the differential top-plate voltage
before the first strobe of each conversion (the held sample) and before the last one (the residue),
and rebuilds each conversion's unquantized code from decisions 9 to 1 with nominal weights plus the
residue in steps of capacitor 0. It prints the THD of the held samples and of the unquantized codes,
and compares the unquantized codes with the model's over the same sampled inputs and slopes.

Neither deck carries a large gmin or rshunt. Each cap_cmim unit adds a node behind its series
resistor, so a shunt on every node hangs 512 of them on a top plate (1e10 ohm a node is about 20 Mohm
a plate) and drains the held sample. The whole converter has no operating point without them, so both
decks start from `uic` with the board, bond, sense and pin nodes of the four rails at their levels,
and the chip powers up from zero inside the 40 ns reset. The ramp reads the top plates' common mode
before every strobe and holds its move from the sixth strobe to the last at 0.05 LSB (top_plate_drift).

The power bench keeps the whole logic as transistors at typical, because the logic draws two thirds of
the power. It converts three codes after the discarded one, reads the pin currents after the bond
wires over those three conversions, and prints their code error and the avdd and dvdd deviation at
each comparator strobe.

## The model

The linearity and dynamic rows are judged on a numpy model (`model/converter.py`), because 40 mismatch
seeds of a 2048-point tone are far beyond a transistor run. The model bench (`benches/model.py`, a
command bench) first measures the model's parameters with block runs at its corner, through the
sign-off's header and netlist: the bit weights and top-plate parasitic of the extracted array with the
switches and comparator on it, a fit to the sampler's held samples, the comparator's .noise estimate,
the first DAC step's settling and the hold droop. The array and the comparator are also run on the
kit's mismatch sections with a fixed seed a run. It then converts a 2.0 Vpp tone at 995.1 kHz and a
slow ramp for each of 40 seeds and prints the worst seed's SNDR, SFDR, DNL and INL.

The ramp bench makes the same parameter runs in its own folder beside its transistor runs, converts
the ramp's sampled inputs with the model's noise terms off, and prints the largest code difference
(model_agreement). No bench reads another's results, and no run is cached: each command makes every
run it needs. The sampling term is fitted to the sampler bench as it samples, 16 samples of an 875 kHz
tone at the converter's own 500 ns period. The datasheet (`doc/datasheet.rst`) lists each mechanism
and the run that sets it.

The model's weights and top-plate parasitic come from the array with the switches and the comparator
on it. The weights are read at the comparator's trip point (`benches/trip_weights.sp`): each capacitor
steps against the smaller ones and the dummy with the plates at vcm, so the plates barely move. The
parasitic comes from the array stepped as a full-scale conversion steps it: the plates start about
vcm ± 0.45 V and every capacitor moves them towards vcm, largest first, so the parasitic is the one
that sets the gain at full scale. The weights bench holds each nominal weight within 0.02 units. The sampler's pairs move after each sample and return as track rises, as in a conversion,
and both the sampler and the ramp time a sample by the track edge, on the simulator's own timepoints.

## Logic

`tb/sar_logic_tb.sv` checks the logic in Icarus around an ideal MCS array and comparator, over 1,682
conversions of random inputs, both ends of the range and every major transition, with a reset in
mid-conversion and one held for 10 us (`benches/logic_bench.py`). `tb/sar_logic_reset_tb.sv` counts
unknown outputs from the first clock edge in reset on, on the RTL and on the synthesised netlist
(`benches/logic_reset.py`). `flow/run.py` runs the stock OpenROAD flow on the logic with the kit's slow
and fast Liberty and a 5% derate, and reads route violations and the worst setup and hold slack from
the flow's reports.

## Sign-off

The project needs `signoff`, the sign-off command, which is installed on the build machines and is not
part of this repository. `signoff run signoff/sar_adc.toml` runs every bench at the corners of its rows
and holds each figure to the specification's limits, which sit in `signoff/sar_adc.limits.toml` as an
exact copy of the locked file. `signoff run signoff/cdac.toml` judges the drawn array: DRC, LVS,
extraction and its top-plate parasitic. Only a last line of SIGNOFF PASS is signed off. While rows are
open the run ends in SIGNOFF OPEN, and `signoff/pending` lists each open row with its best figure and
reason.

In CI on this machine (8 cores), `.ci/run` took 3,599 s (60.0 minutes) after installation for the
whole of `make test`: pytest, the array's sign-off and the converter's sign-off, on a clean clone of
commit 21eb518 on 2026-12-26, with an empty HOME and ../shared beside it. That is over the 45 minutes
that the project holds CI to, and over the specification's aim of 30 minutes. The converter's sign-off
spent 2,668 s on its rows and 866 s on the planted faults, whose model fault makes every block run of
the model bench again at five corners. A clean clone of 37324b7, with the same circuits and benches,
took 3,209 s earlier the same day (2,336 s and 818 s); the cause of the difference was not traced. The
landing before the 3.5 um array took 2,619 s. Since then the larger array's switches and drivers have
made the transistor runs slower (the fast_hot tone 1,012 s of CPU against 883 s, the model bench's
block runs 501 to 610 s a corner against 391 to 492 s, both in the run of 37324b7), and the weights
bench and the trip-point reading add short runs (design notes, "CI past 45 minutes at the 3.5 um
unit").

## What is not built or not met

- Not met, with their best figures and reasons in `signoff/pending`: the four stress and junction
  rows at fast (switch_stress 1.370 V, switch_junction 0.083 V, driver_stress 1.372 V,
  driver_junction 0.167 V), each with three attempts recorded in `signoff/attempts` as out_of_reach.
  The avdd pin itself rings to 1.325 V at fast. These figures hold only for the runs that made them:
  the switch run samples 0.5 V, held one clock, and 1.0 V, held 10 ns, and never holds a sample near
  avss; the driver run is one conversion at 0.9 of full scale with one fixed set of decisions. A whole
  conversion at fast with a full-scale input exceeds them: the switch's pass-gate pull-down stack and
  the comparator's output latch then go beyond 1.32 V, and junctions are forward-biased further. So
  the figures are no bound on device voltage, and no row covers the comparator.
- dac_mismatch is judged on seeds 1 to 10. Over the 30 seeds that the bench runs for the unit sigma,
  the worst reads 0.037 LSB rms in the same CI run.
- No block but the array is drawn; the switch, drivers, comparator and decap are simulated from their
  netlists.
- The logic testbench does not catch a reset synchroniser cut to one flip-flop: it asks only that
  track rises within three cycles of the release (found by a scratch mutation run of the RTL).
- The specification asks for two kit rules (LU.b and the wide-metal spacing) to be measured by a
  script of the project's own as well. The sign-off's DRC deck judges both, and the project writes no
  check that the sign-off makes, so that script is not written.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; `cdac.sp` is written by `gen_cdac.py`; `sar_core.sp` holds the analog core and `sar_adc.sp` adds the logic |
| rtl/, tb/ | SAR logic in SystemVerilog, its self-checking testbench and its reset test |
| flow/ | Yosys synthesis script, the script that writes the logic as a SPICE subcircuit, and the OpenROAD flow's configuration, SDC and run script |
| layout/ | gdstk script that draws the array into `build/layout/cdac.gds` |
| benches/ | ngspice decks, their post scripts, the ramp, model and logic commands and the co-simulation wrapper |
| model/ | converter model, its parameter runs, spectrum, linearity and capacitor-weight code |
| sizing/ | gm/ID and delay table generators and the generated tables, and the unit capacitor's model sweep (`make unit_capacitor`) |
| signoff/ | locked limits copy, the two sign-off configurations, the pending list and the records of the attempts on the rows out of reach |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, its results table and plots (written by `doc/plots.py`), design review table and design notes |
