import math
from dataclasses import astuple, dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CODES = 16


class ModelError(ValueError):
    pass


def _finite(name, value):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a number ({value!r})") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ModelError(f"{name}: not finite ({value!r})")
    return number


def _real(name, value):
    number = _finite(name, value)
    if number.imag != 0:
        raise ModelError(f"{name}: expected a real number, got {value!r}")
    return number.real


def _positive(name, value):
    number = _real(name, value)
    if number <= 0:
        raise ModelError(f"{name}: must be positive, got {value!r}")
    return number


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


# SUPPLY PUSHING AND SPUR

def pushing_hz_v(freq_low_hz, freq_high_hz, step_v):
    """Frequency change per volt between two runs whose supply differs by step_v (signed)."""
    step = _real("step_v", step_v)
    if step == 0:
        raise ModelError("step_v: the two runs need different supplies")
    return (_positive("freq_high_hz", freq_high_hz) - _positive("freq_low_hz", freq_low_hz)) / step


def rejection_db(psr):
    """Rail ripple over input ripple, in dB."""
    magnitude = abs(_finite("psr", psr))
    if magnitude == 0:
        raise ModelError("psr: zero rejection ratio")
    return 20 * math.log10(magnitude)


def supply_deviation_hz(kvreg_hz_v, psr, kdirect_hz_v, ripple_v=10e-3):
    """Peak deviation from a ripple of ripple_v peak on the 3.3 V input.

    Both pushings are quasi-static at the ripple frequency, so they are real and signed. The regulator path is
    Kvreg times the complex rail-to-input ratio, and the two paths add as phasors.
    """
    path = _real("kvreg_hz_v", kvreg_hz_v) * _finite("psr", psr) + _real("kdirect_hz_v", kdirect_hz_v)
    return _positive("ripple_v", ripple_v) * abs(path)


def spur_dbc(deviation_hz, ripple_hz=1e6):
    """Each sideband of narrow-band FM, 20 log10(beta / 2) with beta = deviation / ripple frequency."""
    deviation = _positive("deviation_hz", deviation_hz)
    return 20 * math.log10(deviation / (2 * _positive("ripple_hz", ripple_hz)))


def supply_spur_dbc(kvreg_hz_v, psr, kdirect_hz_v, ripple_v=10e-3, ripple_hz=1e6):
    return spur_dbc(supply_deviation_hz(kvreg_hz_v, psr, kdirect_hz_v, ripple_v), ripple_hz)


# PHASE NOISE
# An estimate after Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC,
# 1998): each noise current acts through the impulse sensitivity function (ISF) of the node it enters, white
# noise through the ISF's rms value and flicker through its DC value. Noise on the bias and control nodes
# acts as frequency modulation instead. Both use the devices' noise at the DC operating point, so the result
# is an estimate and not a simulation of the cyclostationary noise.

def isf_rms_dc(phases_rad, gamma):
    """The rms and DC values over one period of an ISF sampled at phases in [0, 2 pi), in any order."""
    try:
        phases = np.asarray(phases_rad, dtype=float)
        values = np.asarray(gamma, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("isf: phases and values must be numbers") from None
    if phases.ndim != 1 or phases.shape != values.shape or len(phases) < 4:
        raise ModelError("isf: needs at least four phases, each with one value")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ModelError("isf: a phase or a value is not finite")
    if np.any(phases < 0) or np.any(phases >= 2 * np.pi):
        raise ModelError("isf: phases must lie in [0, 2 pi)")

    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gaps = np.diff(np.append(phases, phases[0] + 2 * np.pi))
    if np.any(gaps <= 0) or np.max(gaps) > np.pi / 2:
        raise ModelError("isf: phases repeat or leave a gap of more than a quarter period")

    # Trapezoids around the closed period, which are exact for evenly spaced samples of a smooth periodic ISF
    following = np.roll(values, -1)
    mean = np.sum(gaps * (values + following) / 2) / (2 * np.pi)
    mean_square = np.sum(gaps * (values ** 2 + following ** 2) / 2) / (2 * np.pi)
    return math.sqrt(mean_square), mean


def white_phase_noise_dbc_hz(offset_hz, gamma_rms, noise_a2_hz, q_max):
    """L = Gamma_rms^2 * i_n^2/df / (8 pi^2 df^2 q_max^2), the 1/f^2 region of one noise current."""
    offset = _positive("offset_hz", offset_hz)
    ratio = _real("gamma_rms", gamma_rms) ** 2 * _positive("noise_a2_hz", noise_a2_hz)
    if ratio <= 0:
        raise ModelError("gamma_rms: zero sensitivity")
    return 10 * math.log10(ratio / (8 * math.pi ** 2 * offset ** 2 * _positive("q_max", q_max) ** 2))


def noise_corner_hz(density_low, frequency_low_hz, density_white):
    """Flicker corner of S(f) = S_white (1 + f_c / f), from S at one low frequency and the white level."""
    low = _positive("density_low", density_low)
    white = _positive("density_white", density_white)
    return max(low / white - 1, 0.0) * _positive("frequency_low_hz", frequency_low_hz)


def flicker_corner_hz(noise_corner, gamma_rms, gamma_dc):
    """The 1/f^3 corner of the phase noise, f_1/f * (Gamma_dc / Gamma_rms)^2."""
    corner = _real("noise_corner", noise_corner)
    if corner < 0:
        raise ModelError("noise_corner: negative")
    return corner * (_real("gamma_dc", gamma_dc) / _positive("gamma_rms", gamma_rms)) ** 2


def with_flicker_dbc_hz(white_dbc_hz, offset_hz, corner_hz):
    """A 1/f^2 level raised by the 1/f^3 part below corner_hz."""
    corner = _real("corner_hz", corner_hz)
    if corner < 0:
        raise ModelError("corner_hz: negative")
    return _real("white_dbc_hz", white_dbc_hz) + 10 * math.log10(1 + corner / _positive("offset_hz", offset_hz))


def fm_phase_noise_dbc_hz(k_hz_v, s_v_v2_hz, offset_hz):
    """L = K^2 S_v / (2 df^2) for a voltage noise S_v on a node that moves the frequency by K."""
    value = _real("k_hz_v", k_hz_v) ** 2 * _positive("s_v_v2_hz", s_v_v2_hz)
    if value <= 0:
        raise ModelError("k_hz_v: zero sensitivity")
    return 10 * math.log10(value / (2 * _positive("offset_hz", offset_hz) ** 2))


def total_dbc_hz(terms):
    """Uncorrelated terms added in power."""
    levels = [_real("term", term) for term in terms]
    if not levels:
        raise ModelError("total_dbc_hz: no terms")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def thermal_current_a2_hz(resistance_ohm, temperature_c):
    """4kT/R, the one-sided current noise density of a resistor."""
    kelvin = _real("temperature_c", temperature_c) + 273.15
    if kelvin <= 0:
        raise ModelError("temperature_c: below absolute zero")
    return 4 * BOLTZMANN * kelvin / _positive("resistance_ohm", resistance_ohm)
