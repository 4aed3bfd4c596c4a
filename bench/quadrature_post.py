import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jerboa_iq.quadrature import MeasurementError, phase, quadrature_error, read_waveforms

SETTLE_S = 8e-9


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, in_phase, quadrature = read_waveforms(run_folder / "quadrature.txt")
        lead, frequency = phase(time, in_phase, quadrature, start=SETTLE_S)
    except MeasurementError as error:
        print(f"quadrature: {error}", file=sys.stderr)
        return 1

    print(f"phase_deg = {lead:.4f}")
    print(f"error_deg = {quadrature_error(lead):.4f}")
    print(f"post_freq_ghz = {frequency / 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
