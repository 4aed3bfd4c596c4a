"""One search of jerboa_cal in Icarus through cocotb, driven by a ring at given code frequencies."""
import json
import math
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
WINDOWS = {32: 0, 4: 1}


class CalibrationError(Exception):
    pass


def build(workdir, toplevel="jerboa_cal", sources=("jerboa_cal.sv",)):
    """Compile the RTL into workdir/sim_build; a failed compile raises CalibrationError."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL / name for name in sources], includes=[RTL], hdl_toplevel=toplevel,
                     build_args=["-g2012"], build_dir=workdir / "sim_build", always=True,
                     log_file=workdir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise CalibrationError(f"Icarus build failed ({error}); see {workdir / 'build.log'}") from error
    return runner


def run_test(runner, workdir, module, toplevel="jerboa_cal", extra_env=None, seed=1, log_name="test.log"):
    """Run the cocotb tests of module and return (tests, failed); a simulator crash raises CalibrationError."""
    workdir = Path(workdir).resolve()
    # The simulator's Python takes its path from ours, which must reach this package from any folder.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    log = workdir / log_name
    results = workdir / (Path(log_name).stem + ".xml")
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=workdir / "sim_build",
                    test_dir=workdir, extra_env=extra_env or {}, seed=seed, results_xml=str(results),
                    log_file=log)
        return get_results(results)
    except (RuntimeError, SystemExit) as error:
        raise CalibrationError(f"cocotb run failed ({error}); see {log}") from error


def run_calibration(frequencies_hz, window_cycles=32, workdir="build/calibration", seed=1):
    """Search of jerboa_cal against a ring whose frequency at code n is frequencies_hz[n].

    Returns final_us (reset release to cal_done), code, cal_fail and counts (one per step, in order).
    """
    frequencies = [float(f) for f in frequencies_hz]
    if len(frequencies) != 16 or not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise ValueError(f"need 16 positive ring frequencies, got {frequencies_hz!r}")
    if window_cycles not in WINDOWS:
        raise ValueError(f"window_cycles must be 32 or 4, got {window_cycles!r}")

    workdir = Path(workdir).resolve()
    runner = build(workdir)
    settings = workdir / "calibration_input.json"
    result_file = workdir / "calibration_result.json"
    settings.write_text(json.dumps({"frequencies_hz": frequencies, "win_short": WINDOWS[window_cycles],
                                    "seed": int(seed)}))
    result_file.unlink(missing_ok=True)

    tests, failed = run_test(runner, workdir, "jerboa_iq.calibration_cocotb", seed=seed,
                             extra_env={"JERBOA_CAL_INPUT": str(settings), "JERBOA_CAL_RESULT": str(result_file)})
    if tests != 1 or failed:
        raise CalibrationError(f"calibration test failed; see {workdir / 'test.log'}")
    try:
        result = json.loads(result_file.read_text())
        result = {"final_us": float(result["final_us"]), "code": int(result["code"]),
                  "cal_fail": int(result["cal_fail"]), "counts": [int(c) for c in result["counts"]]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CalibrationError(f"no usable result in {result_file}: {error}") from error
    if len(result["counts"]) != 4:
        raise CalibrationError(f"expected 4 step counts, got {result['counts']}")
    return result
