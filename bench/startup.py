"""Start-up bench: sizes the ring noise by .noise, then runs the whole IP with jerboa_cal to its first decision.

jerboa_cal runs in Icarus through d_cosim, whose simulation can run only once in an ngspice process, so the
noise analysis and the transient are two ngspice runs.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
LOGIC = ROOT / "build/rtl/jerboa_cal.vvp"
SAMPLE_S = 10e-12  # trrandom sample time in startup.sp
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"^\s*(Error|ERROR)|aborted|can not be reused|mismatched", re.MULTILINE)


class BenchError(Exception):
    pass


def write_deck(run_folder, name, parameters):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    title, body = (ROOT / "bench" / name).read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key} = {value}" for key, value in parameters.items()]
    deck = run_folder / name
    deck.write_text("\n".join(lines + [body]))
    return deck


def simulate(run_folder, name, parameters):
    """Figures that the deck echoed; a failed run raises BenchError."""
    deck = write_deck(run_folder, name, parameters)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    failure = FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise BenchError(f"{name}: {reason}; see {deck.with_suffix('.log')}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if not LOGIC.is_file():
            raise BenchError(f"{LOGIC} is missing; run make build")
        shutil.copy(LOGIC, run_folder / LOGIC.name)

        density = simulate(run_folder, "startup_noise.sp", {})["ring_noise_density"]
        if not (density > 0 and math.isfinite(density)):
            raise BenchError(f"startup_noise.sp: noise density {density}")

        # A 10 ps gaussian sample of sigma s has a one-sided density of s * sqrt(2 * 10 ps).
        sigma = density / math.sqrt(2 * SAMPLE_S)
        print(f"noise_sigma_ua = {sigma * 1e6:.4f}")

        figures = simulate(run_folder, "startup.sp", {"noise_sigma": f"{sigma:.6e}"})
    except (BenchError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    for name in ("swing_ns", "count_error", "first_step_right"):
        if name not in figures:
            print(f"startup: startup.sp printed no {name}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
