"""Logic bench: the cocotb checks of jerboa_cal in bench/logic_cocotb.py and the Icarus reset test."""
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from jerboa_iq.calibration import CalibrationError, build, run_test  # noqa: E402

RESET_SEEDS = [1, 2, 3]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def failed_checks(results):
    """Failed, errored and skipped test cases of a cocotb results file; an empty or unreadable file raises."""
    try:
        cases = ElementTree.parse(results).getroot().iter("testcase")
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {results}: {error}") from error
    cases = list(cases)
    if not cases:
        raise BenchError(f"{results} holds no test case")
    failed = [case.get("name") for case in cases
              if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))]
    return len(cases), failed


def cocotb_checks(folder):
    first_step = folder / "first_step.json"
    first_step.unlink(missing_ok=True)
    try:
        runner = build(folder)
        run_test(runner, folder, "logic_cocotb", log_name="logic_cocotb.log",
                 extra_env={"JERBOA_FIRST_STEP_RESULT": str(first_step)})
    except CalibrationError as error:
        raise BenchError(str(error)) from error
    return failed_checks(folder / "logic_cocotb.xml"), first_step_wrong(first_step)


def first_step_wrong(result):
    """Wrong first steps over the corners and phases of first_step_at_every_phase: (wrong, trials)."""
    try:
        record = json.loads(Path(result).read_text())
        phases = int(record["phases"])
        wrong = {corner: int(count) for corner, count in record["wrong"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"no usable first-step result in {result}: {error}") from error
    if phases < 1 or not wrong or any(not 0 <= count <= phases for count in wrong.values()):
        raise BenchError(f"first-step result out of range in {result}: {record}")
    return sum(wrong.values()), phases * len(wrong)


def reset_test(folder, seed):
    """Unknown outputs after the first reset in one seeded run of bench/logic_reset_tb.sv."""
    image = folder / f"logic_reset_{seed}.vvp"
    log = folder / f"logic_reset_{seed}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", "logic_reset_tb", f"-Plogic_reset_tb.Seed={seed}",
         "-o", str(image), str(ROOT / "bench/logic_reset_tb.sv"), str(ROOT / "rtl/jerboa_cal.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        log.write_text(compile_run.stdout + compile_run.stderr)
        raise BenchError(f"reset test does not compile; see {log}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    found = FIGURE.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test seed {seed} ended without its figure; see {log}")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (total, failed), (wrong, trials) = cocotb_checks(folder)
        unknown = sum(reset_test(folder, seed) for seed in RESET_SEEDS)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"logic: failed check {name}", file=sys.stderr)
    print(f"checks = {total}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"first_step_trials = {trials}")
    print(f"first_step_wrong = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
