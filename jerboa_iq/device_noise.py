"""Device noise currents from the per-device spectra of an ngspice .noise analysis."""
import re

import numpy as np

from jerboa_iq.spice import BenchError

# onoise.m.<path>.msky130_... for MOS devices, onoise_r.<path>.rbody (or rhead) for the kit's resistors
MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.m[^.]+$")
MOS_FLICKER = re.compile(r"^onoise\.m\.(.+)\.m[^.]+\.1overf$")
RESISTOR_TOTAL = re.compile(r"^onoise_r\.(.+)\.r[a-z]+$")
RESISTOR_FLICKER = re.compile(r"^onoise_r\.(.+)\.r[a-z]+_1overf$")


def device_spectra(vectors, instance):
    """Output noise density (V^2/Hz) of each device under the instance path, total and flicker part."""
    total, flicker = {}, {}
    for name, values in vectors.items():
        for pattern, table in ((MOS_TOTAL, total), (MOS_FLICKER, flicker),
                               (RESISTOR_TOTAL, total), (RESISTOR_FLICKER, flicker)):
            match = pattern.match(name)
            if match and match.group(1).startswith(instance + "."):
                # The kit's sized resistors wrap the generic one, so a device is the first name below the instance.
                device = match.group(1)[len(instance) + 1:].split(".")[0]
                table[device] = table.get(device, 0) + np.asarray(values, dtype=float) ** 2
                break
    if not total:
        raise BenchError(f"no device noise of {instance} in the noise vectors")
    return total, flicker


def probe_noise(vectors, instance, names, frequency_hz, low_hz):
    """The noise current of the named devices as the analysis's probe source sees it.

    Each device's output noise is divided by the probe's own transimpedance (onoise over inoise), so a device
    between the probe's two nodes counts with its own current density, and a device elsewhere with its
    transfer to the probe. Returns the white density at frequency_hz (A^2/Hz), the density-weighted flicker
    corner (Hz, from the flicker share at low_hz) and each device's white density.
    """
    frequency = np.asarray(vectors.get("frequency"), dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2:
        raise BenchError("noise vectors: no frequency sweep")
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in vectors:
            raise BenchError(f"noise vectors: no {key}")
    if not frequency[0] <= low_hz < frequency_hz <= frequency[-1]:
        raise BenchError(f"noise vectors: {low_hz:g} and {frequency_hz:g} Hz must lie in the sweep")
    gain = (np.asarray(vectors["inoise_spectrum"]) / np.asarray(vectors["onoise_spectrum"])) ** 2

    def at(values, hz):
        return float(np.exp(np.interp(np.log(hz), np.log(frequency), np.log(np.maximum(values, 1e-300)))))

    total, flicker = device_spectra(vectors, instance)
    names = list(names)
    if not names:
        raise BenchError("no devices chosen")
    missing = [name for name in names if name not in total]
    if missing:
        raise BenchError(f"no noise vector for {', '.join(missing[:3])}")

    white, corners = {}, {}
    for name in names:
        flicker_part = flicker.get(name, np.zeros_like(frequency))
        white[name] = at((total[name] - flicker_part) * gain, frequency_hz)
        thermal_low = at(total[name] - flicker_part, low_hz)
        corners[name] = low_hz * at(flicker_part, low_hz) / thermal_low if thermal_low > 0 else 0.0
    density = sum(white.values())
    if not density > 0:
        raise BenchError(f"no noise from {', '.join(names[:3])}")
    corner = sum(white[name] * corners[name] for name in names) / density
    return density, corner, white


def probe_total(vectors, instance, names, hz):
    """The whole noise current (white and flicker, A^2/Hz) of the named devices at one swept frequency."""
    frequency = np.asarray(vectors.get("frequency"), dtype=float)
    if frequency.ndim != 1 or "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise BenchError("noise vectors: no sweep or no spectra")
    index = np.nonzero(np.isclose(frequency, hz, rtol=1e-6))[0]
    if len(index) != 1:
        raise BenchError(f"noise vectors: {hz:g} Hz is not a swept frequency")
    gain = (vectors["inoise_spectrum"][index[0]] / vectors["onoise_spectrum"][index[0]]) ** 2
    total, _ = device_spectra(vectors, instance)
    names = list(names)
    missing = [name for name in names if name not in total]
    if not names or missing:
        raise BenchError(f"no noise vector for {', '.join(missing[:3]) or 'the chosen devices'}")
    return float(sum(total[name][index[0]] for name in names) * gain)
