import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


@dataclass
class Tone:
    amplitude: float  # peak
    phase_deg: float  # of a sine, wrapped to (-180, 180]
    offset: float
    harmonics: tuple  # peak amplitudes of harmonics 2, 3, ...


# NGSPICE TABLES

def read_table(path, columns, until=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested column names, plus
    the scale under "time". A missing file, a missing column, a short or
    ragged row, a non-numeric field or a run that stops before until (the
    analysis' stop time) raises MeasurementError."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such ngspice output")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {len(lines)} lines, too short to be a waveform")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: columns {', '.join(missing)} not in header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.6g} s, before {until:.6g} s")
    table = {"time": time}
    for name in columns:
        table[name] = data[:, header.index(name)]
    return table


def read_figures(path, names):
    """Values printed as "name = number" in an ngspice log; the last one wins."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise MeasurementError(f"{path}: unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} not printed")
    return found


# TONE FITTING

def _window(time, values, start, stop):
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if keep.sum() < 16:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s holds {keep.sum()} samples")
    return time[keep], values[keep]


def fit_tone(time, values, frequency, start=None, stop=None, harmonics=5):
    """Least-squares fit of an offset, the fundamental and its harmonics.

    The window should hold a whole number of periods. The phase is that of a
    sine, so a*sin(2 pi f t + p) gives p."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values differ in shape")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop > time[-1] + 1e-12 or start < time[0] - 1e-12:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    t, y = _window(time, values, start, stop)
    if (t[-1] - t[0]) * frequency < 0.99:
        raise MeasurementError(f"window shorter than one period of {frequency:.4g} Hz")
    omega = 2 * math.pi * frequency
    basis = [np.ones_like(t)]
    for order in range(1, harmonics + 1):
        basis += [np.sin(order * omega * t), np.cos(order * omega * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), y, rcond=None)
    sine, cosine = coefficients[1], coefficients[2]
    higher = tuple(math.hypot(coefficients[2 * k - 1], coefficients[2 * k]) for k in range(2, harmonics + 1))
    return Tone(math.hypot(sine, cosine), wrap_deg(math.degrees(math.atan2(cosine, sine))), coefficients[0], higher)


def wrap_deg(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def phase_deg(time, reference, signal, frequency, start=None, stop=None):
    """Phase of signal against reference, in (-180, 180]."""
    ref = fit_tone(time, reference, frequency, start, stop)
    out = fit_tone(time, signal, frequency, start, stop)
    if ref.amplitude == 0:
        raise MeasurementError("reference has no tone")
    return wrap_deg(out.phase_deg - ref.phase_deg)


def gain_db(time, reference, signal, frequency, start=None, stop=None):
    ref = fit_tone(time, reference, frequency, start, stop)
    out = fit_tone(time, signal, frequency, start, stop)
    if ref.amplitude == 0 or out.amplitude == 0:
        raise MeasurementError("a waveform has no tone")
    return 20 * math.log10(out.amplitude / ref.amplitude)


def thd_db(time, values, frequency, start=None, stop=None, harmonics=5):
    tone = fit_tone(time, values, frequency, start, stop, harmonics)
    if tone.amplitude == 0:
        raise MeasurementError("no fundamental")
    distortion = math.sqrt(sum(h * h for h in tone.harmonics))
    return 20 * math.log10(max(distortion, 1e-30) / tone.amplitude)


# SETTLING

def settle_time(time, reference, signal, frequency, settled_gain_db, settled_phase_deg,
                gain_band_db=0.5, phase_band_deg=3.0, start=0.0, step=None):
    """End time of the first one-period window after which every window lies
    within the bands around the settled gain and phase.

    Windows slide by step (default a twentieth of a period) from start. The
    time returned is the window's end, since only then is it known. Returns
    None when the band is never entered or is left again by the last window."""
    period = 1.0 / frequency
    step = period / 20 if step is None else step
    ends = np.arange(start + period, time[-1] + 1e-15, step)
    if len(ends) == 0:
        raise MeasurementError("run shorter than one period after the start")
    inside = []
    for end in ends:
        ref = fit_tone(time, reference, frequency, end - period, end, harmonics=1)
        out = fit_tone(time, signal, frequency, end - period, end, harmonics=1)
        if ref.amplitude == 0 or out.amplitude == 0:
            inside.append(False)
            continue
        gain = 20 * math.log10(out.amplitude / ref.amplitude)
        phase = wrap_deg(out.phase_deg - ref.phase_deg - settled_phase_deg)
        inside.append(abs(gain - settled_gain_db) <= gain_band_db and abs(phase) <= phase_band_deg)
    if not inside[-1]:
        return None
    last_outside = max((index for index, good in enumerate(inside) if not good), default=-1)
    return float(ends[last_outside + 1])


def worst(deviations):
    """The deviation of largest magnitude, with its sign."""
    values = list(deviations)
    if not values:
        raise MeasurementError("no values to pick the worst of")
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("a non-finite value among the candidates")
    return max(values, key=abs)
