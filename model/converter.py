"""Behavioural model of the converter, one function for each mechanism of a conversion."""

from dataclasses import dataclass, fields

import numpy as np

BITS = 10
BOLTZMANN_J_PER_K = 1.380649e-23


@dataclass(frozen=True)
class Parameters:
    bit_weights_units: tuple  # capacitors 0 to 8, in unit capacitors
    dummy_units: float
    parasitic_units: float  # top-plate parasitic of one side
    margin_capacitor: int  # index of the capacitor that holds no input charge
    reference_v: float  # vrefp - avss
    gain: float  # held sample over input, V/V
    offset_v: float
    second_order_per_v: float
    third_order_per_v2: float
    aperture_s: float
    ktc_noise_v: float  # rms, differential
    droop_per_s: float  # relative loss of the held sample, positive towards zero
    first_decision_s: float  # sampling instant to decision 9
    clock_period_s: float
    comparator_offset_v: float
    comparator_noise_v: float  # rms, each decision
    settling_window_s: float  # driver edge to the next decision
    settling_tau_s: float

    def __post_init__(self):
        weights = np.asarray(self.bit_weights_units, dtype=float)
        if weights.shape != (BITS - 1,):
            raise ValueError(f"nine bit weights wanted, got shape {weights.shape}")
        if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
            raise ValueError(f"every bit weight must be a positive number: {weights}")
        object.__setattr__(self, "bit_weights_units", tuple(float(weight) for weight in weights))

        for field in fields(self):
            if field.name == "bit_weights_units":
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{field.name} must be a number, got {value!r}")
            if not np.isfinite(value):
                raise ValueError(f"{field.name} must be finite, got {value}")

        if not isinstance(self.margin_capacitor, (int, np.integer)) or not 0 <= self.margin_capacitor < BITS - 1:
            raise ValueError(f"margin_capacitor must be a capacitor index 0 to 8, got {self.margin_capacitor!r}")
        for name in ("reference_v", "gain", "clock_period_s", "settling_tau_s"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("dummy_units", "parasitic_units", "ktc_noise_v", "comparator_noise_v",
                     "first_decision_s", "settling_window_s"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)}")


def ideal_parameters():
    return Parameters(
        bit_weights_units=tuple(2.0 ** np.arange(BITS - 1)),
        dummy_units=1.0,
        parasitic_units=0.0,
        margin_capacitor=5,
        reference_v=1.0,
        gain=1.0,
        offset_v=0.0,
        second_order_per_v=0.0,
        third_order_per_v2=0.0,
        aperture_s=0.0,
        ktc_noise_v=0.0,
        droop_per_s=0.0,
        first_decision_s=19.2e-9,
        clock_period_s=1 / 26e6,
        comparator_offset_v=0.0,
        comparator_noise_v=0.0,
        settling_window_s=17.7e-9,
        settling_tau_s=1e-12,
    )


def ktc_noise_v(temperature_c, capacitance_f):
    """Rms differential kT/C noise of two sides that each sample onto capacitance_f."""
    kelvin = np.asarray(temperature_c, dtype=float) + 273.15
    capacitance = np.asarray(capacitance_f, dtype=float)
    if not np.all(np.isfinite(kelvin)) or np.any(kelvin <= 0):
        raise ValueError(f"temperature must be above absolute zero, got {temperature_c} C")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise ValueError(f"capacitance must be positive, got {capacitance_f} F")
    noise = np.sqrt(2 * BOLTZMANN_J_PER_K * kelvin / capacitance)
    return float(noise) if noise.ndim == 0 else noise


def input_lsb_v(parameters):
    """Differential input step that moves the code by one, for the nominal weights."""
    return parameters.reference_v / (total_units(parameters) - weights_units(parameters)[parameters.margin_capacitor])


def convert(inputs, slopes, parameters, rng=None):
    """Codes of a sampled differential input (V) and its slope (V/s); rng=None turns every noise term off."""
    inputs = _record(inputs, "inputs")
    slopes = _record(slopes, "slopes")
    if inputs.size != slopes.size:
        raise ValueError(f"{inputs.size} inputs against {slopes.size} slopes")
    if rng is not None and not isinstance(rng, np.random.Generator):
        raise TypeError(f"rng must be a numpy Generator or None, got {type(rng).__name__}")

    samples = with_ktc_noise(sampled_v(inputs, slopes, parameters), parameters, rng)
    held = after_margin_v(samples, parameters)
    decisions, _ = successive_approximation(held, samples, parameters, rng)
    return output_code(decisions)


def unquantized_code(inputs, slopes, parameters):
    """Decisions 9 to 1 with nominal weights plus the residue that decision 0 sees, in LSB of the top
    plates (the step of capacitor 0), with every noise term off; a code rounds to it."""
    inputs = _record(inputs, "inputs")
    slopes = _record(slopes, "slopes")
    if inputs.size != slopes.size:
        raise ValueError(f"{inputs.size} inputs against {slopes.size} slopes")
    samples = sampled_v(inputs, slopes, parameters)
    decisions, residue = successive_approximation(after_margin_v(samples, parameters), samples, parameters, None)
    return rebuilt_code(decisions[1:], residue / top_plate_lsb_v(parameters))


def top_plate_lsb_v(parameters):
    return parameters.reference_v * weights_units(parameters)[0] / total_units(parameters)


def rebuilt_code(upper_decisions, residue_lsb):
    """Unquantized code from decisions 9 to 1 (bit k + 1 in row k of upper_decisions) and the residue at
    the last comparison in LSB. An ideal converter gives its input in LSB plus 511.5, so that each code
    is the nearest whole number."""
    upper = np.asarray(upper_decisions)
    residue = np.asarray(residue_lsb, dtype=float)
    if upper.ndim != 2 or upper.shape[0] != BITS - 1 or upper.shape[1] != residue.size:
        raise ValueError(f"nine rows of decisions for {residue.size} residues wanted, got shape {upper.shape}")
    if not np.all((upper == 0) | (upper == 1)):
        raise ValueError("decisions must be 0 or 1")
    return (upper * (2 ** np.arange(1, BITS))[:, None]).sum(axis=0) + residue + 0.5


def _record(values, name):
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise ValueError(f"{name} must be a non-empty record in one dimension, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return record


# capacitances

def weights_units(parameters):
    return np.array(parameters.bit_weights_units)


def total_units(parameters):
    return weights_units(parameters).sum() + parameters.dummy_units + parameters.parasitic_units


# sampling nonlinearity

def sampled_v(inputs, slopes, parameters):
    return (parameters.gain * inputs + parameters.offset_v
            + parameters.second_order_per_v * inputs ** 2
            + parameters.third_order_per_v2 * inputs ** 3
            + parameters.aperture_s * slopes)


# kT/C noise

def with_ktc_noise(samples, parameters, rng):
    if rng is None:
        return samples
    return samples + rng.normal(0.0, parameters.ktc_noise_v, samples.size)


# range margin

def after_margin_v(samples, parameters):
    total = total_units(parameters)
    margin = weights_units(parameters)[parameters.margin_capacitor]
    return samples * (total - margin) / total


# hold droop

def droop_v(samples, decision, parameters):
    elapsed_s = parameters.first_decision_s + (BITS - 1 - decision) * parameters.clock_period_s
    return parameters.droop_per_s * elapsed_s * samples


# MCS sequence

def decide(seen, parameters, rng):
    noise = 0.0 if rng is None else rng.normal(0.0, parameters.comparator_noise_v, seen.size)
    # A tie counts as above, so an ideal converter reads 512 at zero input as dout does.
    return (seen - parameters.comparator_offset_v + noise >= 0).astype(np.int64)


def dac_step_v(decisions, capacitor, parameters):
    weight = weights_units(parameters)[capacitor]
    return -(2 * decisions - 1) * parameters.reference_v * weight / total_units(parameters)


def successive_approximation(held, samples, parameters, rng):
    """Decisions 0 to 9 of each sample, and the differential voltage that decision 0 sees."""
    decisions = np.zeros((BITS, held.size), dtype=np.int64)
    settled = held
    residue = np.zeros_like(held)
    for decision in range(BITS - 1, -1, -1):
        seen = settled + residue - droop_v(samples, decision, parameters)
        decisions[decision] = decide(seen, parameters, rng)
        if decision > 0:
            step = dac_step_v(decisions[decision], decision - 1, parameters)
            settled = settled + step
            residue = settling_residue_v(step, parameters)
    return decisions, seen


# settling residue

def settling_residue_v(step, parameters):
    return -step * np.exp(-parameters.settling_window_s / parameters.settling_tau_s)


# output code

def output_code(decisions):
    return (decisions * (2 ** np.arange(BITS))[:, None]).sum(axis=0)
