"""Spur bench: regulator rejection by .ac and ring pushing by short transients, combined in the model."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from jerboa_iq.model import ModelError, pushing_hz_v, rejection_db, spur_dbc, supply_deviation_hz  # noqa: E402
from jerboa_iq.spice import BenchError, run_deck, write_deck  # noqa: E402

RAIL_STEP_V = 0.02
INPUT_STEP_V = 0.2
WORKERS = 4

# RUNS
# name: template, parameters, figures it must print
RUNS = {
    "rejection": ("spur_rejection.sp", {}, ["psr_real", "psr_imag"]),
    "rail_low": ("spur_pushing.sp", {"rail_step": -RAIL_STEP_V}, ["freq_hz"]),
    "rail_high": ("spur_pushing.sp", {"rail_step": RAIL_STEP_V}, ["freq_hz"]),
    "input_high": ("spur_pushing.sp", {"rail_step": RAIL_STEP_V, "input_step": INPUT_STEP_V}, ["freq_hz"]),
}


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        decks = {name: (write_deck(run_folder, template, name, parameters), expected)
                 for name, (template, parameters, expected) in RUNS.items()}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run_deck, deck, expected) for name, (deck, expected) in decks.items()}
            results = {name: future.result() for name, future in futures.items()}

        psr = complex(results["rejection"]["psr_real"], results["rejection"]["psr_imag"])
        kvreg = pushing_hz_v(results["rail_low"]["freq_hz"], results["rail_high"]["freq_hz"], 2 * RAIL_STEP_V)
        kdirect = pushing_hz_v(results["rail_high"]["freq_hz"], results["input_high"]["freq_hz"], INPUT_STEP_V)
        deviation = supply_deviation_hz(kvreg, psr, kdirect)
        spur = spur_dbc(deviation)
        psr_db = rejection_db(psr)
    except (BenchError, ModelError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    centre = (results["rail_low"]["freq_hz"] + results["rail_high"]["freq_hz"]) / 2
    print(f"spur_dbc = {spur:.2f}")
    print(f"psr_db = {psr_db:.2f}")
    print(f"psr_phase_deg = {math.degrees(math.atan2(psr.imag, psr.real)):.1f}")
    print(f"kvreg_mhz_v = {kvreg / 1e6:.1f}")
    print(f"kdirect_mhz_v = {kdirect / 1e6:.2f}")
    print(f"deviation_khz = {deviation / 1e3:.2f}")
    print(f"freq_ghz = {centre / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
