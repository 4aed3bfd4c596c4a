"""Phase response of a ring to charge pulses, from an injected run against a reference run."""
import math

import numpy as np


class MeasurementError(Exception):
    pass


def rising_crossings(time, signal):
    """Interpolated times at which the signal rises through zero."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise MeasurementError("waveform: time and signal must be equal, one-dimensional and not empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform: a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform: time does not increase")
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[rising] / (signal[rising + 1] - signal[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def phase_lead(reference_crossings, injected_crossings):
    """Phase lead of the injected run at each of its crossings (rad), by the reference's local period."""
    reference = np.asarray(reference_crossings, dtype=float)
    injected = np.asarray(injected_crossings, dtype=float)
    if len(reference) < 3 or len(injected) < 3:
        raise MeasurementError("crossings: too few periods")
    period = np.median(np.diff(reference))
    # Each injected crossing pairs with the nearest reference crossing, which must lie within a quarter period.
    nearest = np.clip(np.searchsorted(reference, injected), 1, len(reference) - 1)
    nearest = np.where(np.abs(reference[nearest - 1] - injected) < np.abs(reference[nearest] - injected),
                       nearest - 1, nearest)
    delay = injected - reference[nearest]
    if np.any(np.abs(delay) > period / 4):
        raise MeasurementError("crossings: the injected run slipped by more than a quarter period")
    local = np.diff(reference)[np.clip(nearest, 0, len(reference) - 2)]
    return -2 * math.pi * delay / local


def pulse_responses(reference_crossings, injected_crossings, pulse_times, before, after):
    """Phase at which each pulse lands and the phase step it leaves, both in rad.

    The lead is fitted by a line over `before` = (first, last) periods ahead of each pulse and over `after`
    periods behind it, and the step is the difference of the two lines at the pulse, so a steady drift
    between the runs cancels. The pulse's phase comes from the injected run's own last crossing.
    """
    reference = np.asarray(reference_crossings, dtype=float)
    injected = np.asarray(injected_crossings, dtype=float)
    lead = phase_lead(reference, injected)
    period = np.median(np.diff(injected))
    phases, steps = [], []
    for pulse in np.asarray(pulse_times, dtype=float):
        windows = []
        for first, last, sign in ((before[0], before[1], -1), (after[0], after[1], 1)):
            low, high = sorted((pulse + sign * first * period, pulse + sign * last * period))
            chosen = (injected > low) & (injected < high)
            if np.count_nonzero(chosen) < 2:
                raise MeasurementError(f"pulse at {pulse:.4g} s: fewer than two crossings in a window")
            windows.append(np.polyval(np.polyfit(injected[chosen], lead[chosen], 1), pulse))
        previous = injected[injected <= pulse]
        if len(previous) == 0:
            raise MeasurementError(f"pulse at {pulse:.4g} s: no crossing before it")
        phases.append((2 * math.pi * (pulse - previous[-1]) / period) % (2 * math.pi))
        steps.append(windows[1] - windows[0])
    return np.array(phases), np.array(steps)
