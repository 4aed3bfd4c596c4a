#!/usr/bin/env python3
"""Write the synthetic I/Q waveform cases of tests/test_quadrature.py into this folder."""
import math
from pathlib import Path

import numpy as np

FREQUENCY = 2.44e9
SAMPLES_PER_PERIOD = 32
HERE = Path(__file__).resolve().parent


def waveform(lead_deg, periods, offset=0.0, third=0.0, q_gain=1.0, per_period=SAMPLES_PER_PERIOD):
    time = np.arange(periods * per_period) / (per_period * FREQUENCY)
    angle = 2 * math.pi * FREQUENCY * time + 0.3
    lag = math.radians(lead_deg)
    in_phase = 0.5 * (np.sin(angle) + third * np.sin(3 * angle)) + offset
    quadrature = q_gain * 0.5 * (np.sin(angle - lag) + third * np.sin(3 * (angle - lag))) - offset
    return time, in_phase, quadrature


def write(name, time, first, second):
    lines = ["time v(outi) v(outq)"]
    lines += [f"{t:.9e} {a:.6e} {b:.6e}" for t, a, b in zip(time, first, second)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    time, in_phase, quadrature = waveform(87.0, 12)
    write("iq_87.txt", time, in_phase, quadrature)
    write("iq_87_swapped.txt", time, quadrature, in_phase)

    # Square-ish CML edges, unequal amplitudes and an offset, on the other side of 90 degrees.
    time, in_phase, quadrature = waveform(93.0, 12, offset=0.02, third=0.25, q_gain=0.8)
    write("iq_93_distorted.txt", time, in_phase, quadrature)

    time, in_phase, quadrature = waveform(60.0, 12)
    write("iq_60.txt", time, in_phase, quadrature)

    time, in_phase, quadrature = waveform(87.0, 4)
    write("iq_truncated.txt", time, in_phase, quadrature)

    # 5% rms noise of the amplitude at the bench's 2 ps sampling, which near a crossing makes extra zero crossings.
    time, in_phase, quadrature = waveform(87.0, 24, per_period=205)
    noise = np.random.default_rng(20261224).normal(0.0, 0.025, size=(2, len(time)))
    write("iq_87_noisy.txt", time, in_phase + noise[0], quadrature + noise[1])

    lines = (HERE / "iq_87.txt").read_text().splitlines()
    lines[40] = "1.6e-11 0.43 nan-ish"
    (HERE / "iq_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
