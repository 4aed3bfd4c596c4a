"""I/Q phase of the differential outputs, from a transient written by ngspice's wrdata."""
import math
from pathlib import Path

import numpy as np

MIN_PERIODS = 8


class MeasurementError(Exception):
    pass


def read_waveforms(path):
    """Time, I and Q columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no samples")

    header = lines[0].split()
    if len(header) != 3:
        raise MeasurementError(f"{path}: expected a header of time, I and Q, found {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def rising_crossings(time, signal, hysteresis=0.25):
    """Interpolated times at which the signal rises through zero.

    A crossing counts only after the signal has fallen below -hysteresis times its amplitude, so noise near
    a crossing makes no extra crossings.
    """
    amplitude = 0.5 * (np.percentile(signal, 95) - np.percentile(signal, 5))
    threshold = -hysteresis * amplitude
    times = []
    armed = False
    for index in range(len(signal) - 1):
        if signal[index] < threshold:
            armed = True
        if armed and signal[index] < 0 <= signal[index + 1]:
            fraction = -signal[index] / (signal[index + 1] - signal[index])
            times.append(time[index] + fraction * (time[index + 1] - time[index]))
            armed = False
    return np.array(times)


def phase(time, in_phase, quadrature, start=0.0):
    """Angle in degrees by which I leads Q at the fundamental, over whole periods after start.

    Returns (phase_deg, frequency_hz). A positive phase means Q lags I.
    """
    keep = time >= start
    time, in_phase, quadrature = time[keep], in_phase[keep], quadrature[keep]

    crossings = rising_crossings(time, in_phase - np.mean(in_phase))
    if len(crossings) < MIN_PERIODS + 1:
        raise MeasurementError(
            f"only {max(len(crossings) - 1, 0)} whole periods after {start:.3g} s, at least {MIN_PERIODS} needed")

    first, last = crossings[0], crossings[-1]
    periods = len(crossings) - 1
    frequency = periods / (last - first)

    # Fundamental phasors over the same whole periods; uniform resampling keeps the projection exact.
    samples = 64 * periods
    grid = np.linspace(first, last, samples, endpoint=False)
    carrier = np.exp(-2j * math.pi * frequency * grid)
    phasor_i = np.mean(np.interp(grid, time, in_phase) * carrier)
    phasor_q = np.mean(np.interp(grid, time, quadrature) * carrier)
    if abs(phasor_q) < 1e-3 * abs(phasor_i):
        raise MeasurementError("Q has no component at the fundamental of I")

    lead = math.degrees(math.atan2((phasor_i / phasor_q).imag, (phasor_i / phasor_q).real))
    return lead, frequency


def quadrature_error(phase_deg):
    """Distance from exact quadrature, either sequence."""
    return abs(abs(phase_deg) - 90.0)
