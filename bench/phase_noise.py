"""Phase-noise bench: ISF of vco_core by charge injection and device noise by .noise, combined in the model."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from jerboa_iq.device_noise import probe_noise, probe_total  # noqa: E402
from jerboa_iq.isf import MeasurementError, pulse_responses, rising_crossings  # noqa: E402
from jerboa_iq.model import (  # noqa: E402
    ModelError,
    flicker_corner_hz,
    fm_phase_noise_dbc_hz,
    isf_rms_dc,
    thermal_current_a2_hz,
    total_dbc_hz,
    white_phase_noise_dbc_hz,
    with_flicker_dbc_hz,
)
from jerboa_iq.spice import BenchError, device_nets, read_raw, run_deck, write_deck  # noqa: E402

OFFSET_HZ = 1e6
WORKERS = 3

# CHARGE PULSES
# Fixed from timed runs at tt on the extracted core. The period settles within 5 ns of the start, and a 4 ps
# step costs about 4.6 CPU seconds a nanosecond, so 12 phases nine periods apart make two runs of 56 ns side by
# side. The ISF of 16 phases differed from that of every other one by 1.5% in rms. A pulse of 0.25 fC moves
# the phase by 2 mrad at most, and twice the charge gave twice the ISF within 0.1%.
PHASES = 12
SPACING_PERIODS = 9
SETTLE_S = 8e-9
CHARGE_C = 0.25e-15
EDGE_S = 2e-12
FLAT_S = 4e-12
MAX_STEP = "4p"
BEFORE_PERIODS = (1, 4)
AFTER_PERIODS = (4, 8)

# NOISE
# The devices that carry noise current on ring node ip are the pair and cross pair drains and the follower,
# each read by a probe across its own branch, and the follower's gate resistor and tuning pfet, the bank and
# the shunt, read through their transfer to ip. The other three ring nodes mirror ip, so the ring term counts
# four such nodes.
CORE = "xdut"
RING_NETS = ("ip", "xi_gp", "xi_tail", "xi_ctail")
RING_BRANCHES = {"pair": "xi_tail", "cross": "xi_ctail", "follower": "vreg"}
RING_BANK_PREFIX = "xi_xbank_p_"
RING_NODES = 4
LOW_HZ = 1e6
RESISTOR_LEAST_RATIO = 0.5

# FREQUENCY STEPS
NBIAS_STEP_V = 0.01
VCTRL_STEP_V = 0.02


def pulse_times(period_s):
    step = (SPACING_PERIODS + 1 / PHASES) * period_s
    return SETTLE_S + step * np.arange(PHASES)


def write_pulses(path, times, current):
    """One PWL current source into ip; a current of zero keeps the same breakpoints."""
    points = ["0 0"]
    for start in times:
        corners = (start, start + EDGE_S, start + EDGE_S + FLAT_S, start + 2 * EDGE_S + FLAT_S)
        levels = (0, current, current, 0)
        points += [f"{time:.6e} {level:.6e}" for time, level in zip(corners, levels)]
    lines = ["ipulse 0 ip pwl("] + ["+ " + " ".join(points[k:k + 4]) for k in range(0, len(points), 4)] + ["+ )"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns of time and ring voltage")
    return data[:, 0], data[:, 1]


def isf_run(run_folder, name, times, current, stop_s):
    folder = run_folder / name
    folder.mkdir(exist_ok=True)
    write_pulses(folder / "pulses.spice", times, current)
    deck = write_deck(folder, "pn_isf.sp", name,
                      tokens={"STOP_TIME": f"{stop_s:.4e}", "MAX_STEP": MAX_STEP, "WAVEFORM": "ring.txt"})
    run_deck(deck, ["run_done"])
    return read_waveform(folder / "ring.txt")


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    raw = {name: f"noise_{name}.raw" for name in ("ring", "pair", "cross", "follower", "tail", "ctail")}
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        devices = device_nets(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "vco_core")
        nets = {net for ends in devices.values() for net in ends}
        missing = set(RING_NETS) - nets
        if missing:
            raise BenchError(f"vco_core: no net {', '.join(sorted(missing))} in its netlist")

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            gain_deck = write_deck(run_folder, "pn_gain.sp", "gain", {"nbias_step": NBIAS_STEP_V, "vctrl_step": VCTRL_STEP_V},
                                   {"NBIAS_STEP": NBIAS_STEP_V})
            gain_run = pool.submit(run_deck, gain_deck, ["freq_base", "freq_nbias", "freq_vctrl", "tail_gm"])
            noise_deck = write_deck(run_folder, "pn_noise.sp", "noise",
                                    tokens={f"RAW_{name.upper()}": path for name, path in raw.items()})
            noise = run_deck(noise_deck, ["nbias_density", "vctrl_density", "check_density", "check_ohm",
                                          "period_ps"])

            period = noise["period_ps"] * 1e-12
            times = pulse_times(period)
            stop = times[-1] + (AFTER_PERIODS[1] + 1) * period
            current = CHARGE_C / (EDGE_S + FLAT_S)
            reference_run = pool.submit(isf_run, run_folder, "reference", times, 0.0, stop)
            injected_run = pool.submit(isf_run, run_folder, "injected", times, current, stop)

            # Ring node ip: the branches to the tails and to vreg each by their own probe, which gives each
            # device's own current, and the follower gate, bank and shunt by their transfer to ip at the
            # oscillation frequency.
            frequency = 1 / period
            branches = {}
            for name, other in RING_BRANCHES.items():
                chosen = [device for device, ends in devices.items() if set(ends) == {"ip", other}]
                branches[name] = probe_noise(read_raw(run_folder / raw[name]), CORE, chosen, frequency, LOW_HZ)
            chosen = [device for device, ends in devices.items()
                      if "xi_gp" in ends or any(net.startswith(RING_BANK_PREFIX) for net in ends)
                      or set(ends) == {"ip", "mid_i"}]
            branches["gate"] = probe_noise(read_raw(run_folder / raw["ring"]), CORE, chosen, frequency, LOW_HZ)
            ring_density = sum(density for density, _, _ in branches.values())
            ring_noise_corner = sum(density * corner for density, corner, _ in branches.values()) / ring_density

            # Both stages' tails and cross-pair tails, as a voltage on the tail gates
            tail_current = 0.0
            for name, other in (("tail", "xi_tail"), ("ctail", "xi_ctail")):
                chosen = [device for device, ends in devices.items() if set(ends) == {"vss", other}]
                tail_current += 2 * probe_total(read_raw(run_folder / raw[name]), CORE, chosen, OFFSET_HZ)

            time, reference = reference_run.result()
            injected_time, injected = injected_run.result()
            gain = gain_run.result()

        phases, steps = pulse_responses(rising_crossings(time, reference), rising_crossings(injected_time, injected),
                                        times, BEFORE_PERIODS, AFTER_PERIODS)
        # The ISF is taken against the injected charge, so q_max in the formula is that charge.
        gamma_rms, gamma_dc = isf_rms_dc(phases, steps)
        ring_white = white_phase_noise_dbc_hz(OFFSET_HZ, gamma_rms, ring_density, CHARGE_C) + 10 * math.log10(RING_NODES)
        ring_corner = flicker_corner_hz(ring_noise_corner, gamma_rms, gamma_dc)
        ring = with_flicker_dbc_hz(ring_white, OFFSET_HZ, ring_corner)

        k_nbias = (gain["freq_nbias"] - gain["freq_base"]) / NBIAS_STEP_V
        k_vctrl = (gain["freq_vctrl"] - gain["freq_nbias"]) / VCTRL_STEP_V
        tail_voltage = tail_current / gain["tail_gm"] ** 2
        bias = fm_phase_noise_dbc_hz(k_nbias, noise["nbias_density"] + tail_voltage, OFFSET_HZ)
        vctrl = fm_phase_noise_dbc_hz(k_vctrl, noise["vctrl_density"], OFFSET_HZ)
        total = total_dbc_hz([ring, bias, vctrl])

        # The check resistor's voltage noise over 4kTR, as its probe sees it
        resistor_ratio = noise["check_density"] / (thermal_current_a2_hz(noise["check_ohm"], temperature)
                                                   * noise["check_ohm"] ** 2)
    except (BenchError, MeasurementError, ModelError, KeyError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    print(f"resistor_noise_ratio = {resistor_ratio:.3f}")
    if resistor_ratio < RESISTOR_LEAST_RATIO:
        print("phase_noise: the poly resistor is silent in .noise", file=sys.stderr)
        return 1

    print(f"pn_1mhz_dbc_hz = {total:.2f}")
    print(f"pn_ring_dbc_hz = {ring:.2f}")
    print(f"pn_bias_dbc_hz = {bias:.2f}")
    print(f"pn_vctrl_dbc_hz = {vctrl:.2f}")
    print(f"flicker_corner_khz = {ring_corner / 1e3:.2f}")
    print(f"isf_rms_rad_fc = {gamma_rms * 1e-15 / CHARGE_C:.5f}")
    print(f"isf_dc_rad_fc = {gamma_dc * 1e-15 / CHARGE_C:.5f}")
    print(f"ring_noise_pa_rthz = {math.sqrt(ring_density) * 1e12:.3f}")
    print(f"noise_corner_khz = {ring_noise_corner / 1e3:.1f}")
    print(f"k_nbias_ghz_v = {k_nbias / 1e9:.3f}")
    print(f"k_vctrl_ghz_v = {k_vctrl / 1e9:.3f}")
    print(f"nbias_noise_nv_rthz = {math.sqrt(noise['nbias_density']) * 1e9:.3f}")
    print(f"tail_noise_nv_rthz = {math.sqrt(tail_voltage) * 1e9:.3f}")
    print(f"vctrl_noise_nv_rthz = {math.sqrt(noise['vctrl_density']) * 1e9:.3f}")
    print(f"freq_ghz = {frequency / 1e9:.4f}")
    for name, (density, _, white) in branches.items():
        print(f"noise_{name}_pa_rthz = {math.sqrt(density) * 1e12:.3f}")
        largest = max(white, key=white.get)
        print(f"phase_noise: {name} branch, {len(white)} devices, {100 * density / ring_density:.1f}% of the ring "
              f"node's noise, largest {largest} on {'/'.join(devices[largest])}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
