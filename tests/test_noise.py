import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jerboa_iq.device_noise import probe_noise, probe_total

from jerboa_iq.model import (
    ModelError,
    flicker_corner_hz,
    fm_phase_noise_dbc_hz,
    isf_rms_dc,
    noise_corner_hz,
    pushing_hz_v,
    rejection_db,
    spur_dbc,
    supply_deviation_hz,
    supply_spur_dbc,
    thermal_current_a2_hz,
    total_dbc_hz,
    white_phase_noise_dbc_hz,
    with_flicker_dbc_hz,
)
from jerboa_iq.isf import MeasurementError, phase_lead, pulse_responses, rising_crossings
from jerboa_iq.spice import BenchError, device_nets, read_figures, read_raw

CASES = Path(__file__).resolve().parent / "cases"


def sideband_dbc(carrier_bins, offset_bins, deviation_bins, samples=8192):
    """Upper sideband over carrier of cos(2 pi f0 t + beta sin(2 pi fm t)), from an FFT of whole periods."""
    time = np.arange(samples) / samples
    beta = deviation_bins / offset_bins
    signal = np.cos(2 * np.pi * carrier_bins * time + beta * np.sin(2 * np.pi * offset_bins * time))
    spectrum = np.abs(np.fft.rfft(signal))
    return 20 * np.log10(spectrum[carrier_bins + offset_bins] / spectrum[carrier_bins])


# SUPPLY PUSHING AND SPUR

def test_pure_fm_tone_gives_the_textbook_sideband():
    # 2 kHz peak deviation at 100 kHz is beta = 0.02, so each sideband is at 20 log10(0.01) = -40 dBc
    assert spur_dbc(2e3, 100e3) == pytest.approx(-40.0, abs=1e-9)
    assert spur_dbc(2, 64) == pytest.approx(sideband_dbc(2048, 64, 2), abs=0.01)
    assert spur_dbc(1, 128) == pytest.approx(sideband_dbc(1024, 128, 1), abs=0.01)


def test_deviation_doubling_is_six_db():
    assert spur_dbc(2e3) - spur_dbc(1e3) == pytest.approx(6.0206, abs=1e-3)


def test_pushing_follows_the_sign_of_the_step():
    assert pushing_hz_v(2.40e9, 2.41e9, 0.02) == pytest.approx(500e6)
    assert pushing_hz_v(2.41e9, 2.40e9, 0.02) == pytest.approx(-500e6)
    assert pushing_hz_v(2.40e9, 2.41e9, -0.02) == pytest.approx(-500e6)


def test_paths_add_as_phasors():
    # 10 mV through -40 dB at 400 MHz/V gives 40 kHz, and a direct 4 MHz/V gives 40 kHz more
    assert supply_deviation_hz(400e6, 0.01, 4e6) == pytest.approx(80e3)
    assert supply_deviation_hz(400e6, -0.01, 4e6) == pytest.approx(0.0, abs=1e-6)
    assert supply_deviation_hz(-400e6, 0.01, 4e6) == pytest.approx(0.0, abs=1e-6)
    assert supply_deviation_hz(400e6, 0.01j, 4e6) == pytest.approx(40e3 * math.sqrt(2))
    assert supply_spur_dbc(400e6, 0.01, 4e6) == pytest.approx(20 * math.log10(80e3 / 2e6))


def test_rejection_in_db():
    assert rejection_db(0.01) == pytest.approx(-40.0)
    assert rejection_db(-0.01j) == pytest.approx(-40.0)


@pytest.mark.parametrize("call", [
    lambda: pushing_hz_v(2.4e9, 2.41e9, 0),
    lambda: pushing_hz_v(2.4e9, float("nan"), 0.02),
    lambda: pushing_hz_v(2.4e9, "2.41e9x", 0.02),
    lambda: pushing_hz_v(None, 2.41e9, 0.02),
    lambda: pushing_hz_v(-2.4e9, 2.41e9, 0.02),
    lambda: rejection_db(0),
    lambda: supply_deviation_hz(400e6, float("inf"), 0),
    lambda: supply_deviation_hz(400e6j, 0.01, 0),
    lambda: spur_dbc(0),
    lambda: spur_dbc(1e3, -1e6),
])
def test_missing_or_garbled_model_input_fails(call):
    with pytest.raises(ModelError):
        call()


# DECK FIGURES

def test_figures_are_read_from_a_log():
    log = "Circuit: x\nfreq_hz = 2.4e+09\n  psr_real = -0.0016\nrise_a = 1e-9 at 3\n"
    assert read_figures(log, ["freq_hz", "psr_real"]) == {"freq_hz": 2.4e9, "psr_real": -0.0016}


@pytest.mark.parametrize("log", [
    "freq_hz = 2.4e+09\n",
    "psr_real = -0.0016\n",
    "freq_hz = 2.4e+09\npsr_real = 0.0016x\n",
    "freq_hz = nan\npsr_real = 0.0016\n",
    "",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(BenchError):
        read_figures(log, ["freq_hz", "psr_real"])


# PHASE NOISE

def test_isf_of_a_sine_and_its_offset():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    rms, dc = isf_rms_dc(phases, np.sin(phases))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert dc == pytest.approx(0.0, abs=1e-12)
    rms, dc = isf_rms_dc(phases, 0.3 + np.sin(phases))
    assert dc == pytest.approx(0.3, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01)
    _, dc = isf_rms_dc(phases, -0.3 - np.sin(phases))
    assert dc == pytest.approx(-0.3, abs=1e-12)


def test_isf_phases_in_any_order_and_uneven():
    phases = np.array([0.1, 1.5, 0.8, 3.0, 2.2, 4.0, 5.5, 4.8, 3.6, 6.1])
    order = np.argsort(phases)
    values = np.cos(phases)
    assert isf_rms_dc(phases, values) == pytest.approx(isf_rms_dc(phases[order], values[order]))
    rms, _ = isf_rms_dc(phases, values)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.05)


def test_white_phase_noise_by_hand():
    # Gamma_rms = 1/sqrt(2), 1e-22 A^2/Hz, 1 MHz, q_max = 100 fC:
    # 0.5 * 1e-22 / (8 pi^2 * 1e12 * 1e-26) = 6.333e-11, so -101.98 dBc/Hz
    level = white_phase_noise_dbc_hz(1e6, 1 / math.sqrt(2), 1e-22, 100e-15)
    assert level == pytest.approx(10 * math.log10(0.5e-22 / (8 * math.pi ** 2 * 1e12 * 1e-26)), abs=1e-9)
    assert level == pytest.approx(-101.984, abs=0.01)
    assert white_phase_noise_dbc_hz(2e6, 1 / math.sqrt(2), 1e-22, 100e-15) == pytest.approx(level - 6.0206, abs=1e-3)
    assert white_phase_noise_dbc_hz(1e6, 2 / math.sqrt(2), 1e-22, 100e-15) == pytest.approx(level + 6.0206, abs=1e-3)
    assert white_phase_noise_dbc_hz(1e6, -1 / math.sqrt(2), 1e-22, 100e-15) == pytest.approx(level)


def test_fm_noise_matches_the_tone_sideband():
    # A tone of a volts rms in a 1 Hz bin is S_v = a^2; its peak sqrt(2) a moves the frequency by K sqrt(2) a.
    k_hz_v, rms_v, offset = 1e9, 1e-6, 1e6
    assert fm_phase_noise_dbc_hz(k_hz_v, rms_v ** 2, offset) == pytest.approx(
        spur_dbc(k_hz_v * math.sqrt(2) * rms_v, offset), abs=1e-9)
    assert fm_phase_noise_dbc_hz(-k_hz_v, rms_v ** 2, offset) == pytest.approx(
        fm_phase_noise_dbc_hz(k_hz_v, rms_v ** 2, offset))
    assert fm_phase_noise_dbc_hz(2 * k_hz_v, rms_v ** 2, offset) == pytest.approx(
        fm_phase_noise_dbc_hz(k_hz_v, rms_v ** 2, offset) + 6.0206, abs=1e-3)


def test_flicker_corners():
    assert noise_corner_hz(3e-22, 1e6, 1e-22) == pytest.approx(2e6)
    assert noise_corner_hz(1e-22, 1e6, 1e-22) == 0.0
    assert flicker_corner_hz(1e6, 0.5, 0.1) == pytest.approx(40e3)
    assert flicker_corner_hz(1e6, 0.5, -0.1) == pytest.approx(40e3)
    assert with_flicker_dbc_hz(-90, 1e6, 1e6) == pytest.approx(-90 + 10 * math.log10(2))
    assert with_flicker_dbc_hz(-90, 1e6, 0) == -90


def test_terms_add_in_power():
    assert total_dbc_hz([-90, -90]) == pytest.approx(-86.9897, abs=1e-3)
    assert total_dbc_hz([-80, -100]) == pytest.approx(-79.9568, abs=1e-3)


def test_thermal_noise_of_a_resistor():
    assert thermal_current_a2_hz(1e4, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 / 1e4)


@pytest.mark.parametrize("call", [
    lambda: isf_rms_dc([0, 1, 2], [0, 1, 0]),
    lambda: isf_rms_dc([0, 0.5, 1, 1.5], [0, 1, 0, 1]),
    lambda: isf_rms_dc([0, 1, 2, 3, 4, 7], [0] * 6),
    lambda: isf_rms_dc([0, 1, 2, 3, 4, 5], [0, 1, float("nan"), 0, 1, 0]),
    lambda: isf_rms_dc([0, 1, 1, 3, 4, 5], [0] * 6),
    lambda: isf_rms_dc([0, 1, 2, 3, 4, 5], [0, 1, 0]),
    lambda: isf_rms_dc(["a", 1, 2, 3, 4, 5], [0] * 6),
    lambda: white_phase_noise_dbc_hz(1e6, 0, 1e-22, 1e-13),
    lambda: white_phase_noise_dbc_hz(1e6, 0.5, -1e-22, 1e-13),
    lambda: white_phase_noise_dbc_hz(0, 0.5, 1e-22, 1e-13),
    lambda: fm_phase_noise_dbc_hz(1e9, float("nan"), 1e6),
    lambda: fm_phase_noise_dbc_hz(None, 1e-18, 1e6),
    lambda: flicker_corner_hz(-1, 0.5, 0.1),
    lambda: flicker_corner_hz(1e6, 0, 0.1),
    lambda: total_dbc_hz([]),
    lambda: thermal_current_a2_hz(0, 27),
])
def test_missing_or_garbled_noise_input_fails(call):
    with pytest.raises(ModelError):
        call()


# CHARGE INJECTION

def synthetic_runs(steps, drift=0.0, period=400e-12, spacing=10.25, start=4e-9):
    """A reference sine and an injected one that leads by a known step after each pulse, plus a steady drift."""
    time = np.arange(0, start + (len(steps) + 1) * spacing * period, period / 64)
    pulses = start + spacing * period * np.arange(len(steps))
    lead = drift * time / period + sum(step * (time > pulse) for step, pulse in zip(steps, pulses))
    reference = np.sin(2 * np.pi * time / period)
    injected = np.sin(2 * np.pi * time / period + lead)
    return time, reference, injected, pulses


def test_phase_steps_and_phases_of_known_pulses():
    steps = [2e-3, -1e-3, 0.5e-3, 3e-3]
    time, reference, injected, pulses = synthetic_runs(steps)
    phases, measured = pulse_responses(rising_crossings(time, reference), rising_crossings(time, injected),
                                       pulses, (1, 4), (4, 9))
    assert measured == pytest.approx(steps, abs=2e-5)
    # the pulses step by a quarter period, and the first lands on a rising crossing
    assert np.unwrap(phases) - phases[0] == pytest.approx(np.arange(4) * np.pi / 2, abs=0.02)


def test_a_steady_drift_between_runs_cancels():
    steps = [2e-3, -1e-3, 0.5e-3]
    time, reference, injected, pulses = synthetic_runs(steps, drift=2e-5)
    _, measured = pulse_responses(rising_crossings(time, reference), rising_crossings(time, injected),
                                  pulses, (1, 4), (4, 9))
    assert measured == pytest.approx(steps, abs=2e-5)


def test_a_lagging_run_reads_negative():
    time, reference, injected, _ = synthetic_runs([])
    lead = phase_lead(rising_crossings(time, reference), rising_crossings(time + 4e-12, injected))
    assert lead == pytest.approx(-2 * np.pi * 4e-12 / 400e-12, rel=1e-3)


def test_garbled_waveforms_fail():
    time, reference, injected, pulses = synthetic_runs([1e-3])
    with pytest.raises(MeasurementError):
        rising_crossings(time, reference[:-1])
    with pytest.raises(MeasurementError):
        rising_crossings(time[::-1], reference)
    with pytest.raises(MeasurementError):
        rising_crossings(time, np.where(time > 1e-9, np.nan, reference))
    with pytest.raises(MeasurementError):
        phase_lead(rising_crossings(time, reference), rising_crossings(time + 150e-12, injected))
    with pytest.raises(MeasurementError):
        pulse_responses(rising_crossings(time, reference), rising_crossings(time, injected),
                        pulses + 1e-6, (1, 4), (4, 9))


# DEVICE NOISE FROM .NOISE

CELL = """* a flat cell
.subckt cell a b g vss
x0 a vss vss sky130_fd_pr__res_high_po w=0.69 l=20
x1 a b vss sky130_fd_pr__res_high_po w=0.69 l=20
x2 b g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
x3 a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cell
"""


@pytest.fixture(scope="module")
def noise_probe_raw(tmp_path_factory):
    """Raw output of noise_probe.sp, run at tt in a scratch folder."""
    folder = tmp_path_factory.mktemp("noise_probe")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    (folder / "header.spice").write_text(f".lib {library} tt\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    shutil.copy(CASES / "noise_probe.sp", folder)
    subprocess.run(["ngspice", "-b", "noise_probe.sp"], cwd=folder, check=True, capture_output=True, timeout=300)
    return folder / "noise_probe.raw"


def test_resistor_across_the_probe_gives_4kt_over_r(noise_probe_raw):
    # The kit's res_high_po, w = 0.69 um and l = 20 um, is 9945 Ohm at tt and 27 C.
    vectors = read_raw(noise_probe_raw)
    density, corner, white = probe_noise(vectors, "xcell", ["x0"], 1e8, 1e6)
    assert density == pytest.approx(thermal_current_a2_hz(9945.2, 27.0), rel=0.01)
    assert corner == pytest.approx(0.0, abs=1.0)
    assert set(white) == {"x0"}


def test_devices_add_and_the_fet_has_flicker(noise_probe_raw):
    vectors = read_raw(noise_probe_raw)
    alone, _, _ = probe_noise(vectors, "xcell", ["x0"], 1e8, 1e6)
    both, _, white = probe_noise(vectors, "xcell", ["x0", "x1"], 1e8, 1e6)
    assert both == pytest.approx(alone + white["x1"])
    assert white["x1"] > 0
    _, corner, _ = probe_noise(vectors, "xcell", ["x2"], 1e8, 1e6)
    assert corner > 0
    assert probe_total(vectors, "xcell", ["x0"], 1e6) == pytest.approx(alone, rel=0.01)


def test_device_nets_of_a_flat_cell():
    assert device_nets(CELL, "cell") == {"x0": ("a", "vss"), "x1": ("a", "b"), "x2": ("b", "vss")}


@pytest.mark.parametrize("netlist", [
    CELL.replace("cell a b g vss", "other a b g vss"),
    CELL.replace("x2 b g vss vss sky130_fd_pr__nfet_01v8", "x2 b g vss vss stage"),
    CELL.replace("x1 a b vss", "x1 a vss"),
])
def test_hierarchical_or_garbled_cells_fail(netlist):
    with pytest.raises(BenchError):
        device_nets(netlist, "cell")


def test_missing_or_garbled_noise_files_fail(tmp_path, noise_probe_raw):
    with pytest.raises(BenchError):
        read_raw(tmp_path / "absent.raw")
    text = noise_probe_raw.read_text()
    (tmp_path / "short.raw").write_text(text[: len(text) // 2])
    with pytest.raises(BenchError):
        read_raw(tmp_path / "short.raw")
    lines = text.splitlines()
    lines[lines.index("Values:") + 2] = "\tabc"
    (tmp_path / "word.raw").write_text("\n".join(lines))
    with pytest.raises(BenchError):
        read_raw(tmp_path / "word.raw")
    vectors = read_raw(noise_probe_raw)
    with pytest.raises(BenchError):
        probe_noise(vectors, "xcell", ["x9"], 1e8, 1e6)
    with pytest.raises(BenchError):
        probe_noise(vectors, "xcell", ["x0"], 1e11, 1e6)
    with pytest.raises(BenchError):
        probe_noise({k: v for k, v in vectors.items() if k != "inoise_spectrum"}, "xcell", ["x0"], 1e8, 1e6)
    with pytest.raises(BenchError):
        probe_total(vectors, "xcell", ["x0"], 2e6)
