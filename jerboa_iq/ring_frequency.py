from pathlib import Path

import numpy as np

from jerboa_iq.quadrature import MeasurementError, rising_crossings

# The divider loads the ring with a pattern that repeats every 16 ring periods (about 1 ps of ripple in
# each period at tt), so every window holds exactly 16 periods.
WINDOW_PERIODS = 16


class NotSettled(MeasurementError):
    pass


def read_ring(path):
    """Time and differential ring voltage from a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2:
        raise MeasurementError(f"{path}: expected two columns of samples, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def run_periods(settle_periods, lag_periods):
    """Periods a run needs for settled_frequency."""
    return settle_periods + WINDOW_PERIODS + lag_periods


def settled_frequency(time, signal, settle_periods=10, lag_periods=4, tolerance=3e-4):
    """Frequency over the last 16 whole periods of the run.

    The periods before settle_periods are skipped, and the window that ends lag_periods earlier must agree
    within tolerance, or the ring is taken as still settling.
    """
    crossings = rising_crossings(time, signal)
    needed = run_periods(settle_periods, lag_periods)
    if len(crossings) < needed + 1:
        raise MeasurementError(f"only {max(len(crossings) - 1, 0)} whole periods, {needed} needed")

    last = WINDOW_PERIODS / (crossings[-1] - crossings[-1 - WINDOW_PERIODS])
    end = len(crossings) - 1 - lag_periods
    earlier = WINDOW_PERIODS / (crossings[end] - crossings[end - WINDOW_PERIODS])
    if abs(last / earlier - 1) > tolerance:
        raise NotSettled(f"not settled: {earlier:.6g} Hz, then {last:.6g} Hz {lag_periods} periods later")
    return last
