import numpy as np
import pytest

from jerboa_iq.quadrature import MeasurementError
from jerboa_iq.ring_frequency import read_ring, settled_frequency

STEP_S = 2e-12


def ring(frequency_hz, periods, ripple=0.0, drift_per_period=0.0):
    """Sine whose k-th period lasts (1 + ripple pattern + drift k) / f; the pattern repeats every 16 periods."""
    pattern = ripple * np.sin(2 * np.pi * np.arange(16) / 16 + 0.3)
    lengths = np.array([(1 + pattern[k % 16] + drift_per_period * k) / frequency_hz for k in range(periods)])
    edges = np.concatenate([[0.0], np.cumsum(lengths)])
    time = np.arange(0.0, edges[-1], STEP_S)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, periods - 1)
    phase = index + (time - edges[index]) / lengths[index]
    return time, 0.4 * np.sin(2 * np.pi * phase)


def test_known_frequency():
    assert settled_frequency(*ring(2.44e9, 36)) == pytest.approx(2.44e9, rel=1e-5)
    assert settled_frequency(*ring(1.22e9, 36)) == pytest.approx(1.22e9, rel=1e-5)


def test_sixteen_period_ripple_cancels():
    # 0.3% ripple in each period, as the divider puts on the ring
    assert settled_frequency(*ring(2.44e9, 40, ripple=3e-3)) == pytest.approx(2.44e9, rel=2e-5)


def test_inverted_ring_reads_the_same():
    time, signal = ring(2.44e9, 36)
    assert settled_frequency(time, -signal) == pytest.approx(2.44e9, rel=1e-4)


@pytest.mark.parametrize("drift", [1e-4, -1e-4])
def test_drifting_ring_is_refused(drift):
    with pytest.raises(MeasurementError, match="not settled"):
        settled_frequency(*ring(2.44e9, 40, drift_per_period=drift))


def test_too_few_periods_raise():
    with pytest.raises(MeasurementError, match="periods"):
        settled_frequency(*ring(2.44e9, 20))


def test_read_ring(tmp_path):
    time, signal = ring(2.44e9, 4)
    path = tmp_path / "ring.txt"
    np.savetxt(path, np.column_stack([time, signal]))
    read_time, read_signal = read_ring(path)
    assert np.allclose(read_time, time) and np.allclose(read_signal, signal)


@pytest.mark.parametrize("text", ["", "0 0.1\n1e-12 0.2 0.3\n", "0 0.1\n1e-12 x\n", "0 0.1\n0 0.2\n", "0 0.1\n1e-12 nan\n"])
def test_garbled_ring_file_raises(tmp_path, text):
    path = tmp_path / "ring.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_ring(path)


def test_missing_ring_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform"):
        read_ring(tmp_path / "ring.txt")
