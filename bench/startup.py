"""Start-up bench: sizes the ring noise by .noise, then runs the whole IP with jerboa_cal to its first decision.

jerboa_cal runs in Icarus through d_cosim, whose simulation can run only once in an ngspice process, so the
noise analysis and the transient are two ngspice runs.
"""
import math
import os
import shutil
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path.cwd()))

from jerboa_iq.spice import BenchError, run_deck, write_deck  # noqa: E402

ROOT = Path.cwd()
LOGIC = ROOT / "build/rtl/jerboa_cal.vvp"
SAMPLE_S = 10e-12
NOISE_FROM_S = 63e-9
NOISE_TO_S = 108e-9
NOISE_SEEDS = {"noise_i": 1, "noise_q": 2}
FIGURES = ["enable_ns", "swing_ns", "count_error", "first_step_right"]


def write_noise(run_folder, sigma):
    """Seeded gaussian samples of the two ring noise sources as PWL sources, zero outside their span."""
    # 3.3 ps late: samples that coincide with the reference clock's edges stall the timestep
    times = numpy.arange(NOISE_FROM_S, NOISE_TO_S, SAMPLE_S) + 3.3e-12
    lines = []
    for node, seed in NOISE_SEEDS.items():
        samples = sigma * numpy.random.default_rng(seed).standard_normal(len(times))
        samples[0] = samples[-1] = 0.0
        points = ["0 0"] + [f"{t:.5e} {x:.5e}" for t, x in zip(times, samples)]
        lines.append(f"v{node} {node} 0 pwl(")
        lines += ["+ " + " ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
        lines.append("+ )")
    (run_folder / "noise.spice").write_text("\n".join(lines) + "\n")


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if not LOGIC.is_file():
            raise BenchError(f"{LOGIC} is missing; run make build")
        shutil.copy(LOGIC, run_folder / LOGIC.name)

        noise_deck = write_deck(run_folder, "startup_noise.sp", "startup_noise")
        density = run_deck(noise_deck, ["ring_noise_density"])["ring_noise_density"]
        if not (density > 0 and math.isfinite(density)):
            raise BenchError(f"startup_noise.sp: noise density {density}")

        # A 10 ps gaussian sample of sigma s has a one-sided density of s * sqrt(2 * 10 ps).
        sigma = density / math.sqrt(2 * SAMPLE_S)
        print(f"noise_sigma_ua = {sigma * 1e6:.4f}")

        write_noise(run_folder, sigma)
        figures = run_deck(write_deck(run_folder, "startup.sp", "startup"), FIGURES)
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    # The noise must cover enable and the 20 ns that the ring is given to start.
    enable_s = figures["enable_ns"] * 1e-9
    if not NOISE_FROM_S + 5e-9 <= enable_s <= NOISE_TO_S - 25e-9:
        print(f"startup: enable at {figures['enable_ns']:g} ns is outside the noise span", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
