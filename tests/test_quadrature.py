import os
import subprocess
import sys
from pathlib import Path

import pytest

from jerboa_iq.quadrature import MeasurementError, phase, quadrature_error, read_waveforms

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
POST = ROOT / "bench/quadrature_post.py"


def measure(name):
    time, in_phase, quadrature = read_waveforms(CASES / name)
    return phase(time, in_phase, quadrature)


def test_known_87_degrees():
    lead, frequency = measure("iq_87.txt")
    assert lead == pytest.approx(87.0, abs=0.05)
    assert frequency == pytest.approx(2.44e9, rel=1e-3)
    assert quadrature_error(lead) == pytest.approx(3.0, abs=0.05)


def test_swapped_outputs_follow_the_sign():
    lead, _ = measure("iq_87_swapped.txt")
    assert lead == pytest.approx(-87.0, abs=0.05)
    assert quadrature_error(lead) == pytest.approx(3.0, abs=0.05)


def test_distorted_outputs_on_the_other_side():
    lead, _ = measure("iq_93_distorted.txt")
    assert lead == pytest.approx(93.0, abs=0.05)
    assert quadrature_error(lead) == pytest.approx(3.0, abs=0.05)


def test_sixty_degrees_is_not_halved_or_mirrored():
    lead, _ = measure("iq_60.txt")
    assert lead == pytest.approx(60.0, abs=0.05)
    assert quadrature_error(lead) == pytest.approx(30.0, abs=0.05)


def test_noise_near_crossings_is_not_counted_as_periods():
    lead, frequency = measure("iq_87_noisy.txt")
    assert frequency == pytest.approx(2.44e9, rel=2e-3)
    assert lead == pytest.approx(87.0, abs=0.3)


def test_truncated_waveform_fails():
    with pytest.raises(MeasurementError, match="whole periods"):
        measure("iq_truncated.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        measure("iq_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform file"):
        read_waveforms(tmp_path / "quadrature.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def shifted_case(tmp_path, name):
    """The case with its time moved past the bench's settling time."""
    lines = (CASES / name).read_text().splitlines()
    shifted = [lines[0]]
    for line in lines[1:]:
        time, first, second = line.split()
        shifted.append(f"{float(time) + 20e-9:.9e} {first} {second}")
    (tmp_path / "quadrature.txt").write_text("\n".join(shifted) + "\n")


def test_post_prints_the_error(tmp_path):
    shifted_case(tmp_path, "iq_87.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_deg"]) == pytest.approx(3.0, abs=0.05)
    assert float(figures["phase_deg"]) == pytest.approx(87.0, abs=0.05)


def test_post_fails_on_truncated_waveform(tmp_path):
    shifted_case(tmp_path, "iq_truncated.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in result.stdout


def test_post_fails_without_a_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in result.stdout
