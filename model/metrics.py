"""Spectral and static figures of converter records."""

import numpy as np


def _record(values, least=2):
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size < least:
        raise ValueError(f"a record needs at least {least} values in one dimension, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a finite number")
    return record


def crossings(time, wave, level, rising):
    """Times at which a sampled wave crosses level, rising or falling, by linear interpolation."""
    above = wave > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def power_spectrum(samples):
    """One-sided power of each FFT bin of a coherent record, with DC removed; no window."""
    record = _record(samples, least=8)
    spectrum = np.fft.rfft(record - record.mean()) / record.size
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if record.size % 2 == 0:
        power[-1] /= 2
    return power


def _tone_power(power, tone_bin):
    if not 0 < tone_bin < power.size - 1:
        raise ValueError(f"tone bin {tone_bin} is outside the spectrum's {power.size} bins")
    tone = power[tone_bin]
    if tone <= 0:
        raise ValueError("the record holds no tone in its tone bin")
    return tone


def harmonic_bins(tone_bin, length, harmonics):
    """Bins of harmonics 2 to harmonics, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, harmonics + 1):
        folded = (order * tone_bin) % length
        if folded > length // 2:
            folded = length - folded
        if folded not in (0, tone_bin):
            bins.append(folded)
    return sorted(set(bins))


def thd_dbc(samples, tone_bin, harmonics=5):
    power = power_spectrum(samples)
    tone = _tone_power(power, tone_bin)
    length = len(samples)
    distortion = sum(power[b] for b in harmonic_bins(tone_bin, length, harmonics))
    # a clean record would give -inf; floor at the arithmetic's noise
    return 10 * np.log10(max(distortion, tone * 1e-30) / tone)


def harmonic_dbc(samples, tone_bin, order):
    """Power of one harmonic, folded into the first Nyquist zone, against the tone."""
    power = power_spectrum(samples)
    tone = _tone_power(power, tone_bin)
    bins = harmonic_bins(tone_bin, len(samples), order)
    folded = (order * tone_bin) % len(samples)
    folded = min(folded, len(samples) - folded)
    if order < 2 or folded not in bins:
        raise ValueError(f"harmonic {order} of bin {tone_bin} falls on DC or on the tone in {len(samples)} points")
    return 10 * np.log10(max(power[folded], tone * 1e-30) / tone)


def sndr_db(samples, tone_bin):
    power = power_spectrum(samples)
    tone = _tone_power(power, tone_bin)
    rest = power[1:].sum() - tone
    return 10 * np.log10(tone / max(rest, tone * 1e-30))


def sfdr_dbc(samples, tone_bin):
    power = power_spectrum(samples)
    tone = _tone_power(power, tone_bin)
    spurs = np.delete(power[1:], tone_bin - 1)
    return 10 * np.log10(tone / max(spurs.max(), tone * 1e-30))


def _line_residual(x_values, y_values, x_name, y_name):
    """y less its least-squares line in x."""
    x = _record(x_values, least=3)
    y = _record(y_values, least=3)
    if x.size != y.size:
        raise ValueError(f"{x.size} {x_name} against {y.size} {y_name}")
    if np.ptp(x) == 0:
        raise ValueError(f"the {x_name} do not span a range")
    gain, offset = np.polyfit(x, y, 1)
    return y - (gain * x + offset)


def ramp_error_lsb(inputs, codes):
    """Largest code error after a best-fit gain and offset, in LSB of the fitted code scale.

    The fit is least squares of code against input, so the converter's own gain (the DAC reach) is
    taken out, and every code is compared with the fitted line at its input.
    """
    return float(np.max(np.abs(_line_residual(inputs, codes, "inputs", "codes"))))


def fitted_difference_rms(reference, values):
    """Rms of values less the best-fit gain and offset of reference."""
    return float(np.sqrt(np.mean(_line_residual(reference, values, "reference values", "values") ** 2)))


def sine_fit_rms(instants, values, frequency):
    """Rms residual of a three-parameter sine fit (in-phase, quadrature, offset) at a known frequency."""
    t = _record(instants, least=4)
    y = _record(values, least=4)
    if t.size != y.size:
        raise ValueError(f"{t.size} instants against {y.size} values")
    if not frequency > 0:
        raise ValueError(f"the frequency must be positive, got {frequency}")
    phase = 2 * np.pi * frequency * t
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t)])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.sqrt(np.mean((y - basis @ coefficients) ** 2)))


def ideal_codes(inputs, full_scale, bits=10):
    """Offset-binary codes of an ideal converter: 2**(bits-1) at zero, one LSB of 2*full_scale/2**bits."""
    x = _record(inputs, least=1)
    lsb = 2 * full_scale / 2 ** bits
    return np.clip(np.floor(x / lsb) + 2 ** (bits - 1), 0, 2 ** bits - 1).astype(int)


def read_columns(path, columns):
    """Rows of numbers from a text file (wrdata or echo output), at least `columns` numbers a row."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number} is not a row of numbers: {line.strip()!r}") from None
            if len(values) < columns:
                raise ValueError(f"{path}:{number} has {len(values)} numbers, {columns} wanted")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return np.array(rows)
