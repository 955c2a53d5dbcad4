"""Block runs at one corner that give the converter model its parameters."""

import dataclasses
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import converter, dac, runs
from model.comparator import trip_point
from model.metrics import read_columns

BENCHES = runs.ROOT / "benches"
CLOCK_S = 38.46e-9
HOLD_CLOCKS = 11  # sample to the return of every pair in benches/hold.sp
HOLD_READS_S = (20e-9, 30e-9)  # after the return, late enough for the plates at slow_cold

# sampler run: 16 samples of 7 cycles, 875 kHz at the converter's own 500 ns period
SAMPLER_SAMPLES = 16
SAMPLER_CYCLES = 7
SAMPLER_PERIOD_S = 13 * CLOCK_S

# comparator trip search: 16 strobes over 32 mV, then 0.5 mV a strobe
OFFSET_SEARCH = {"span": "32m", "strobes": 16}

# block runs at once, each ngspice on one thread
WORKERS = 8


@dataclasses.dataclass(frozen=True)
class Corner:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    vref: float

    @classmethod
    def from_environment(cls):
        def number(name):
            try:
                return float(runs.environment(name))
            except ValueError:
                raise runs.RunError(f"{name} is not a number") from None

        return cls(Path(runs.environment("SIGNOFF_DIR")), Path(runs.environment("SIGNOFF_HEADER")),
                   Path(runs.environment("SIGNOFF_NETLIST")), number("SIGNOFF_VDD"), number("SIGNOFF_TEMP"),
                   number("SIGNOFF_VREF"))

    def in_folder(self, name):
        """The same corner in a subfolder of its own, so that runs side by side keep their files apart."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        if (self.folder / ".spiceinit").is_file():
            shutil.copy(self.folder / ".spiceinit", folder)
        return dataclasses.replace(self, folder=folder)

    @property
    def lsb_v(self):
        return 2 * self.vref / 2 ** converter.BITS

    def run(self, bench, name, header=None, drop=(), kit=False, **params):
        """One deck of benches/ in the run folder, on the sign-off's header and netlist."""
        body = (BENCHES / f"{bench}.sp").read_text()
        for line in drop:
            if body.count(line + "\n") != 1:
                raise runs.RunError(f"{bench}.sp has no single line {line!r}")
            body = body.replace(line + "\n", "")
        body = runs.with_params(body, **params)
        includes = [header or self.header, self.netlist] + ([runs.kit_cells()] if kit else [])
        deck = runs.write_deck(self.folder, f"{name}.sp", body, includes)
        return runs.simulate(self.folder, deck, f"{name}.log")

    def record(self, name, columns):
        try:
            return read_columns(self.folder / name, columns)
        except (OSError, ValueError) as error:
            raise runs.RunError(str(error)) from None


# array

def array_steps(corner, loads, header=None, name="array_weights"):
    """Each side's top-plate steps in V as each capacitor's bottom plates leave vcm, P for avss and N for
    vrefp, from a full-scale sample towards vcm, and the unit capacitance."""
    text = corner.run("array_weights", name, header=header, loads=loads)
    try:
        by_side = dac.steps(corner.record("array_weights.txt", 12), corner.vref / 2, signs=(-1, 1))
    except ValueError as error:
        raise runs.RunError(f"array_weights: {error}") from None
    return by_side, runs.measured(text, "unit_cap_f")


def array(corner):
    """Top-plate parasitic in unit capacitors, and the unit capacitance.

    A bottom plate that moves from vcm to a reference moves its top plate by vref / 2 * w_k / C_t,
    where C_t holds every capacitor, the dummy and the parasitic, so the steps give C_t once the
    weights sum to 511. The plates come in from full scale, so C_t is the parasitic averaged from
    full scale to vcm, which sets the converter's gain.
    """
    by_side, unit_f = array_steps(corner, loads=1)
    total = dac.UNITS.sum() * corner.vref / 2 / by_side.mean(axis=0).sum()
    return total - dac.UNITS.sum() - 1.0, unit_f


def trip_weights(corner):
    """Bit weights in unit capacitors read at the comparator's trip point, of the two halves together
    and of each half.

    Each capacitor steps against the smaller ones and the dummy, so the top plates move by a few
    units only. A lone step of capacitor 8 would move them about 0.49 V, and the nonlinear load on
    the plates would then read as a weight error that the converter does not see.
    """
    corner.run("trip_weights", "trip_weights")
    try:
        differences, dummies = dac.trip_steps(corner.record("trip_weights.txt", 3 + 2 * (dac.BITS - 1)),
                                              corner.vref / 2)
        by_side = np.array([dac.trip_weights(*half) for half in zip(differences, dummies)])
    except ValueError as error:
        raise runs.RunError(f"trip_weights: {error}") from None
    return by_side.mean(axis=0), by_side


def array_mismatch(corner, seeds):
    """Weight errors from the kit's capacitor mismatch, each row a seed, against the same array without it.

    Taking the mismatch-free array away leaves out the wiring's own weight errors, which the
    nominal weights already hold.
    """
    nominal, _ = array_steps(corner, loads=0)
    nominal = np.array([dac.normalised_weights(side) for side in nominal])
    differential, by_side = [], []
    for seed in seeds:
        header = runs.mismatch_header(corner.header, corner.folder, seed)
        sides, _ = array_steps(corner, loads=0, header=header, name=f"array_weights_seed{seed}")
        errors = np.array([dac.normalised_weights(side) for side in sides]) - nominal
        by_side.extend(errors)
        differential.append(errors.mean(axis=0))
    unit_sigma = dac.unit_sigma(dac.UNITS + np.array(by_side), sides=1)
    return np.array(differential), unit_sigma


# sampling network

def held_samples(corner):
    """Sampling instants and held differential top-plate voltages of the sampler run."""
    text = corner.run("sampler", "sampler", kit=True, drop=[".include sg13g2_stdcell.spice"], samples=SAMPLER_SAMPLES,
                      cycles=SAMPLER_CYCLES)
    record = corner.record("sampler.txt", 2)
    if len(record) != SAMPLER_SAMPLES:
        raise runs.RunError(f"sampler.txt holds {len(record)} samples, {SAMPLER_SAMPLES} wanted")
    # Each sample is read a fixed time after its own track edge, and the edges come a period apart.
    return record[:, 0] - record[0, 0] + runs.measured(text, "track_fall"), record[:, 1]


def sampling(instants, held, charge_gain, vref):
    """Sampling nonlinearity fitted to the held samples of a coherent full-scale tone.

    The held differential top-plate voltage, divided by the charge sharing of the margin capacitor,
    is fitted as gain * x + offset + a2 * x**2 + a3 * x**3 + aperture * dx/dt at each sampling instant.
    """
    held = held / charge_gain
    angular = 2 * math.pi * SAMPLER_CYCLES / (SAMPLER_SAMPLES * SAMPLER_PERIOD_S)
    inputs = vref * np.sin(angular * instants)
    slopes = vref * angular * np.cos(angular * instants)
    basis = np.column_stack([inputs, np.ones_like(inputs), inputs ** 2, inputs ** 3, slopes])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    residual = held - basis @ coefficients
    names = ("gain", "offset_v", "second_order_per_v", "third_order_per_v2", "aperture_s")
    return dict(zip(names, map(float, coefficients))), float(np.sqrt(np.mean(residual ** 2)))


# comparator

def comparator_offset(corner, header=None, name="comparator_offset"):
    corner.run("comparator_offset", name, header=header, kit=True, drop=[".include sg13g2_stdcell.spice"],
               **OFFSET_SEARCH)
    try:
        trip, _ = trip_point(corner.record("offset.txt", 5), corner.vdd)
    except ValueError as error:
        raise runs.RunError(f"comparator_offset: {error}") from None
    return trip


def seeded_offset(corner, seed):
    return comparator_offset(corner, runs.mismatch_header(corner.header, corner.folder, seed),
                             f"comparator_offset_seed{seed}")


def comparator_noise_v(corner):
    """Input-referred noise of one decision, the .noise estimate of benches/comparator_noise.sp."""
    text = corner.run("comparator_noise", "comparator_noise")
    return runs.measured(text, "noise_lsb") * corner.lsb_v


# DAC settling and hold droop

def settle_times(corner):
    """Time from the control edge to 0.5 LSB of the first switched step, and the driver delay."""
    text = corner.run("settle", "settle", drop=["set filetype=binary", "write stress.raw"])
    settle_s = runs.measured(text, "time_ns") * 1e-9
    delay_s = runs.measured(text, "driver_delay_ns") * 1e-9
    if settle_s <= delay_s:
        raise runs.RunError(f"the first step settles in {settle_s} s, within its driver delay of {delay_s} s")
    return settle_s, delay_s


def settling(settle_s, delay_s, step_v, lsb_v):
    """Time constant of a single-pole fit to the first switched step, and the time the step has.

    An exponential from the driver edge covers ln(step / 0.5 LSB) time constants between the driver
    delay and the settling time.
    """
    tau = (settle_s - delay_s) / math.log(step_v / (0.5 * lsb_v))
    return tau, CLOCK_S / 2 - delay_s


def droop_per_s(corner):
    """Relative loss of a full-scale sample a second, from the hold run over a whole conversion."""
    early_s, late_s = HOLD_READS_S
    text = corner.run("hold", "hold", read_early=early_s, read_late=late_s)
    held, early, late = (runs.measured(text, name) for name in ("held", "early", "late"))
    back = early - (late - early) * early_s / (late_s - early_s)  # the line through both readings
    return (held - back) / (corner.vref * HOLD_CLOCKS * CLOCK_S)


# parameter sets

@dataclasses.dataclass(frozen=True)
class Measured:
    parameters: converter.Parameters  # mismatch-free, comparator offset zero unless measured
    weight_errors: np.ndarray  # a row of bit-weight errors in units for each array seed
    unit_sigma: float  # relative, fitted to the array seeds
    offsets_v: np.ndarray  # comparator offset of each comparator seed


def measure(corner, offset=True, noise=True, array_seeds=(), comparator_seeds=(), workers=WORKERS):
    """Every block run at the corner, workers at a time, each in a folder of its own.

    offset=True measures the comparator's offset without mismatch and noise=True its noise. The
    array and comparator seeds run on the kit's mismatch sections.
    """
    with ThreadPoolExecutor(workers) as pool:
        def submit(function, folder, *arguments):
            return pool.submit(function, corner.in_folder(folder), *arguments)

        # longest first
        samples = submit(held_samples, "sampler")
        settle = submit(settle_times, "settle")
        hold = submit(droop_per_s, "hold")
        seeded = [submit(seeded_offset, f"comparator_seed{seed}", seed) for seed in comparator_seeds]
        nominal_offset = submit(comparator_offset, "comparator_offset") if offset else None
        comparator_noise = submit(comparator_noise_v, "comparator_noise") if noise else None
        array_run = submit(array, "array")
        weights_run = submit(trip_weights, "trip_weights")
        mismatch = submit(array_mismatch, "array_seeds", array_seeds) if array_seeds else None

        parasitic, unit_f = array_run.result()
        weights, _ = weights_run.result()
        total = weights.sum() + 1.0 + parasitic
        margin = 5
        charge_gain = (total - weights[margin]) / total
        fitted, _ = sampling(*samples.result(), charge_gain, corner.vref)
        tau, window = settling(*settle.result(), corner.vref * weights[-1] / total, corner.lsb_v)
        parameters = converter.Parameters(
            bit_weights_units=tuple(weights),
            dummy_units=1.0,
            parasitic_units=parasitic,
            margin_capacitor=margin,
            reference_v=corner.vref,
            ktc_noise_v=converter.ktc_noise_v(corner.temp, (total - weights[margin]) * unit_f),
            droop_per_s=hold.result(),
            first_decision_s=CLOCK_S / 2,
            clock_period_s=CLOCK_S,
            comparator_offset_v=nominal_offset.result() if offset else 0.0,
            comparator_noise_v=comparator_noise.result() if noise else 0.0,
            settling_window_s=window,
            settling_tau_s=tau,
            **fitted,
        )
        weight_errors, unit_sigma = mismatch.result() if mismatch else (np.zeros((0, dac.BITS - 1)), float("nan"))
        offsets = np.array([job.result() for job in seeded])
    return Measured(parameters, weight_errors, unit_sigma, offsets)


def describe(parameters):
    """One line a parameter, for the bench's log."""
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, tuple):
            value = " ".join(f"{weight:.4f}" for weight in value)
        print(f"parameter {field.name}: {value}")
