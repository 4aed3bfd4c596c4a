import math

import numpy as np
import pytest

from jerboa_iq.model import (CODES, FrequencyModel, ModelError, bank_units, fit, parameters, quadrature_error_deg,
                             worst_error_pct)

KNOWN = FrequencyModel(f0_hz=3.1e9, unit_ratio=0.046, alpha=0.93, bit_deficit=0.12, tune_gain=0.22)


def points(model, tunes=((8, 0.4), (8, -0.4))):
    codes = list(range(CODES)) + [code for code, _ in tunes]
    tunes_v = [0.0] * CODES + [tune for _, tune in tunes]
    return codes, tunes_v, [float(model.frequency(c, v)) for c, v in zip(codes, tunes_v)]


# FREQUENCY AGAINST CODE AND TUNE

def test_law_at_known_points():
    model = FrequencyModel(f0_hz=2e9, unit_ratio=0.25, alpha=1.0, bit_deficit=0.0, tune_gain=0.1)
    assert model.frequency(4) == pytest.approx(1e9)
    assert model.frequency(0, 0.4) == pytest.approx(2.08e9)
    assert model.frequency(0, -0.4) == pytest.approx(1.92e9)
    half = FrequencyModel(f0_hz=2e9, unit_ratio=0.75, alpha=0.5, bit_deficit=0.0, tune_gain=0.0)
    assert half.frequency(4) == pytest.approx(1e9)


def test_bit_deficit():
    # code 3 has two bits on, code 8 one
    assert bank_units(3, 0.5) == pytest.approx(2.0)
    assert bank_units(8, 0.5) == pytest.approx(7.5)
    assert list(bank_units(np.arange(4), 0.25)) == pytest.approx([0.0, 0.75, 1.75, 2.5])
    model = FrequencyModel(f0_hz=2e9, unit_ratio=0.5, alpha=1.0, bit_deficit=0.5, tune_gain=0.0)
    assert model.frequency(3) == pytest.approx(1e9)
    with pytest.raises(ModelError):
        bank_units(2.5, 0.1)


def test_band_falls_with_code():
    band = KNOWN.band()
    assert band.shape == (CODES,)
    assert np.all(np.diff(band) < 0)


# FIT

def test_fit_recovers_known_law():
    fitted = fit(*points(KNOWN))
    for name, value in parameters(KNOWN).items():
        assert parameters(fitted)[name] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert worst_error_pct(fitted, KNOWN.band()) < 1e-6


def test_fit_sees_tune_sign():
    codes, tunes_v, frequencies = points(KNOWN)
    fitted = fit(codes, [-t for t in tunes_v], frequencies)
    assert fitted.tune_gain == pytest.approx(-0.22, rel=1e-6)


def test_tune_asymmetry_leaves_bank_alone():
    codes, tunes_v, frequencies = points(KNOWN)
    frequencies[-1] *= 0.97
    fitted = fit(codes, tunes_v, frequencies)
    assert worst_error_pct(fitted, KNOWN.band()) < 1e-6
    assert fitted.tune_gain > 0.22


def test_factor_of_two_in_one_code_is_caught():
    codes, tunes_v, frequencies = points(KNOWN)
    frequencies[5] *= 2
    fitted = fit(codes, tunes_v, frequencies)
    band = np.array(frequencies[:CODES])
    assert worst_error_pct(fitted, band) > 20


def test_worst_error_in_both_orders():
    band = KNOWN.band()
    high_first = band.copy()
    high_first[0] *= 1.02
    high_first[15] *= 0.99
    low_first = band.copy()
    low_first[0] *= 1.01
    low_first[15] *= 0.98
    assert worst_error_pct(KNOWN, high_first) == pytest.approx(100 * (1 - 1 / 1.02))
    assert worst_error_pct(KNOWN, low_first) == pytest.approx(100 * (1 / 0.98 - 1))


def test_missing_code_raises():
    codes, tunes_v, frequencies = points(KNOWN)
    del codes[7], tunes_v[7], frequencies[7]
    with pytest.raises(ModelError, match="missing \\[7\\]"):
        fit(codes, tunes_v, frequencies)


def test_repeated_code_raises():
    codes, tunes_v, frequencies = points(KNOWN)
    codes[7] = 6
    with pytest.raises(ModelError):
        fit(codes, tunes_v, frequencies)


def test_too_few_tune_points_raise():
    with pytest.raises(ModelError, match="both sides"):
        fit(*points(KNOWN, tunes=((8, 0.4),)))
    with pytest.raises(ModelError, match="both sides"):
        fit(*points(KNOWN, tunes=((0, 0.4), (15, 0.4))))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -2.4e9, 0.0])
def test_bad_frequency_raises(bad):
    codes, tunes_v, frequencies = points(KNOWN)
    frequencies[3] = bad
    with pytest.raises(ModelError):
        fit(codes, tunes_v, frequencies)


def test_garbled_input_raises():
    codes, tunes_v, frequencies = points(KNOWN)
    garbled = frequencies.copy()
    garbled[3] = "2.4 GHz"
    with pytest.raises(ModelError, match="not numbers"):
        fit(codes, tunes_v, garbled)
    with pytest.raises(ModelError, match="one length"):
        fit(codes, tunes_v[:-1], frequencies)
    with pytest.raises(ModelError, match="whole numbers"):
        fit([c + 0.5 for c in codes], tunes_v, frequencies)


def test_worst_error_needs_every_code():
    with pytest.raises(ModelError):
        worst_error_pct(KNOWN, KNOWN.band()[:15])
    band = KNOWN.band()
    band[2] = math.nan
    with pytest.raises(ModelError):
        worst_error_pct(KNOWN, band)


# QUADRATURE

def test_quadrature_error():
    assert quadrature_error_deg(100e-12, 100e-12) == 0
    # 1 ns period, Q 350 ps (126 degrees) behind I
    assert quadrature_error_deg(150e-12, 350e-12) == pytest.approx(36.0)
    assert quadrature_error_deg(350e-12, 150e-12) == pytest.approx(-36.0)


@pytest.mark.parametrize("delays", [(0.0, 1e-10), (1e-10, -1e-10), (math.nan, 1e-10)])
def test_quadrature_bad_delay_raises(delays):
    with pytest.raises(ModelError):
        quadrature_error_deg(*delays)
