import math
from dataclasses import astuple, dataclass

import numpy as np
from scipy.optimize import least_squares

CODES = 16


class ModelError(Exception):
    pass


# FREQUENCY AGAINST CODE AND TUNE

def bank_units(code, bit_deficit):
    """Bank capacitance in units of Cu: each bit that is on adds 2^k units less bit_deficit.

    The deficit is the part of each bit that stays in circuit when it is off (its drain node's own wiring and
    resistor in series with the MIMs), which is the same for every bit.
    """
    code = np.asarray(code)
    if not np.issubdtype(code.dtype, np.integer):
        raise ModelError("codes must be integers")
    bits = sum((code >> bit) & 1 for bit in range(4))
    return code - bit_deficit * bits


@dataclass(frozen=True)
class FrequencyModel:
    f0_hz: float  # code 0, zero tune
    unit_ratio: float  # Cu / C0
    alpha: float  # 1 for a node-capacitance ring, 0.5 for a resonator
    bit_deficit: float  # units of Cu that each bit falls short of its weight
    tune_gain: float  # fractional, per volt of differential tune

    def frequency(self, code, tune_v=0.0):
        """f = f0 (1 + Cu/C0 (n - d bits(n)))^-alpha (1 + k v)."""
        bank = (1 + self.unit_ratio * bank_units(code, self.bit_deficit)) ** -self.alpha
        return self.f0_hz * bank * (1 + self.tune_gain * np.asarray(tune_v, dtype=float))

    def band(self):
        """Zero-tune frequency of every code, index = code."""
        return self.frequency(np.arange(CODES))


# FIT

def check_points(codes, tunes_v, frequencies_hz):
    """Arrays of the transistor points; every code once at zero tune, and tunes on both sides of zero."""
    try:
        codes = np.asarray(codes, dtype=float)
        tunes_v = np.asarray(tunes_v, dtype=float)
        frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"points are not numbers: {error}") from None
    if not codes.ndim == tunes_v.ndim == frequencies_hz.ndim == 1 or not len(codes) == len(tunes_v) == len(
            frequencies_hz):
        raise ModelError("codes, tunes and frequencies must be lists of one length")
    for name, values in (("code", codes), ("tune", tunes_v), ("frequency", frequencies_hz)):
        if not np.all(np.isfinite(values)):
            raise ModelError(f"a {name} is not finite")
    if np.any(frequencies_hz <= 0):
        raise ModelError("a frequency is not positive")
    if np.any((codes != np.round(codes)) | (codes < 0) | (codes >= CODES)):
        raise ModelError(f"codes must be whole numbers 0 to {CODES - 1}")
    codes = codes.astype(int)

    zero_tune = codes[tunes_v == 0]
    missing = sorted(set(range(CODES)) - set(zero_tune))
    if missing or len(zero_tune) != CODES:
        raise ModelError(f"need each code once at zero tune; missing {missing}, {len(zero_tune)} points")
    if not (np.any(tunes_v > 0) and np.any(tunes_v < 0)):
        raise ModelError("need tune points on both sides of zero for the tune gain")
    return codes, tunes_v, frequencies_hz


def fit(codes, tunes_v, frequencies_hz):
    """FrequencyModel by least squares on relative error.

    The bank law comes from the zero-tune points alone, and the tune gain from the others at that law, so the
    tune curve's asymmetry leaves the bank untouched.
    """
    codes, tunes_v, frequencies_hz = check_points(codes, tunes_v, frequencies_hz)
    zero = tunes_v == 0
    order = np.argsort(codes[zero])
    band = frequencies_hz[zero][order]

    def bank_error(parameters):
        return FrequencyModel(*parameters, 0.0).band() / band - 1

    start = [band[0], 0.05, 1.0, 0.0]
    lower = [0.5 * band[0], 1e-4, 0.2, -1.0]
    upper = [2.0 * band[0], 1.0, 2.0, 1.0]
    bank = least_squares(bank_error, start, bounds=(lower, upper), x_scale=[band[0], 0.01, 0.1, 0.1],
                         xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not bank.success:
        raise ModelError(f"bank fit did not converge: {bank.message}")

    def tune_error(gain):
        model = FrequencyModel(*bank.x, gain[0])
        return model.frequency(codes[~zero], tunes_v[~zero]) / frequencies_hz[~zero] - 1

    tune = least_squares(tune_error, [0.0], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not tune.success:
        raise ModelError(f"tune fit did not converge: {tune.message}")
    return FrequencyModel(*bank.x, tune.x[0])


def worst_error_pct(model, frequencies_hz):
    """Worst |model / transistor - 1| over the codes at zero tune, in percent; index = code."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if frequencies_hz.shape != (CODES,) or not np.all(np.isfinite(frequencies_hz)) or np.any(frequencies_hz <= 0):
        raise ModelError(f"need {CODES} positive frequencies, index = code")
    return 100 * float(np.max(np.abs(model.band() / frequencies_hz - 1)))


def parameters(model):
    return dict(zip(("f0_hz", "unit_ratio", "alpha", "bit_deficit", "tune_gain"), astuple(model)))


# QUADRATURE

def quadrature_error_deg(delay_i_s, delay_q_s):
    """Phase of Q behind I less 90 degrees, from the delays of the two stages.

    The ring's half period is the sum of both stage delays, and Q lags I by the delay of stage q, so
    error = 360 (delay_q - T/4) / T = 90 (delay_q - delay_i) / (delay_q + delay_i).
    """
    if not (math.isfinite(delay_i_s) and math.isfinite(delay_q_s)) or delay_i_s <= 0 or delay_q_s <= 0:
        raise ModelError(f"stage delays must be positive, got {delay_i_s!r} and {delay_q_s!r}")
    return 90 * (delay_q_s - delay_i_s) / (delay_q_s + delay_i_s)
