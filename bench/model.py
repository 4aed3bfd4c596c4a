import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from jerboa_iq import model, spice
from jerboa_iq.calibration import CalibrationError, run_calibration
from jerboa_iq.quadrature import MeasurementError
from jerboa_iq.ring_frequency import WINDOW_PERIODS, NotSettled, read_ring, settled_frequency

FIXTURE = ROOT / "bench/analog_fixture.spice"
TARGET_HZ = 2.44e9
TUNE_CODE = 8
TUNES_V = (0.4, -0.4)
JOBS = int(os.environ.get("MODEL_BENCH_JOBS", "4"))

# PERIODS OF A SEGMENT
KICK_SETTLE_PERIODS = 6
SWITCH_SETTLE_PERIODS = 10
LAG_PERIODS = 1
SPARE_PERIODS = 1

# Lower bounds that set each segment's length: a slower ring fails for want of periods, a faster one runs long.
LOWEST_CODE0_HZ = 2.0e9
LARGEST_UNIT_RATIO = 0.05
LARGEST_TUNE_FALL = 0.15

# Chains of codes in which every step only closes switches. A switch that opens leaves its drain to charge
# through the drain resistor against the ring's coupled swing, which takes more than 25 ns at tt, where a
# closing switch settles in 10 periods.
CHAINS = [[1, 3, 7, 15], [2, 6, 14], [10], [4, 5, 13], [12], [8, 9, 11]]
SEGMENTS = 5
SWITCH_RAMP_S = 100e-12

TITLE = "jerboa-iq model: whole analog circuit through chains of codes, each run started by the fixture's kick"


class BenchError(Exception):
    pass


class RunNotSettled(BenchError):
    pass


@dataclass
class Run:
    name: str
    codes: list
    tune_v: float
    settles: list  # periods skipped in each segment
    lengths_s: list

    def switches_s(self):
        return list(np.cumsum(self.lengths_s))

    def parameters(self):
        """Sequence parameters; unused segments repeat the last code after the end of the run."""
        codes = self.codes + [self.codes[-1]] * (SEGMENTS - len(self.codes))
        ends = self.switches_s()
        times = ends[:-1] + [ends[-1] + k * 1e-9 for k in range(1, SEGMENTS - len(self.codes) + 1)]
        values = {"tune": self.tune_v}
        values.update({f"seq_code_{k + 1}": code for k, code in enumerate(codes)})
        values.update({f"seq_time_{k + 1}": time for k, time in enumerate(times[:SEGMENTS - 1])})
        return values


def fixture_text():
    """The analog fixture with absolute includes, and without its code sources."""
    lines = []
    dropped = {"code sources": 0}
    kicks = 0
    in_code_source = False
    for line in FIXTURE.read_text().splitlines():
        if in_code_source and line.startswith("+"):
            continue
        in_code_source = re.match(r"vcode[0-3]\s", line, re.IGNORECASE) is not None
        if in_code_source:
            dropped["code sources"] += 1
            continue
        kicks += line.lower().startswith("ikick ")
        include = re.match(r"(\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(2)):
            line = include.group(1) + str((FIXTURE.parent / include.group(2)).resolve())
        lines.append(line)
    if dropped != {"code sources": 4} or kicks != 1:
        raise BenchError(f"{FIXTURE}: expected 4 code sources to replace and one kick, found {dropped} and {kicks}")
    return "\n".join(lines)


def code_sources():
    lines = []
    for bit in range(4):
        weight = 2 ** bit
        points = [f"0 {{vdig * code_bit(seq_code_1, {weight})}}"]
        for k in range(1, SEGMENTS):
            points.append(f"{{seq_time_{k}}} {{vdig * code_bit(seq_code_{k}, {weight})}}")
            points.append(f"{{seq_time_{k} + {SWITCH_RAMP_S:g}}} {{vdig * code_bit(seq_code_{k + 1}, {weight})}}")
        lines.append(f"vcode{bit} code{bit} 0 pwl(" + points[0])
        lines += ["+ " + point for point in points[1:]]
        lines.append("+ )")
    return "\n".join(lines)


def deck_text(fixture, runs):
    lines = [TITLE, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             fixture, "", "* CODE SEQUENCE", code_sources()]
    lines += [f".param {key} = {value:.6g}" for key, value in runs[0].parameters().items()]
    lines += ["", ".control", "set num_threads=1"]
    for index, run in enumerate(runs):
        if index:
            lines += [f"alterparam {key} = {value:.6g}" for key, value in run.parameters().items()]
            lines.append("reset")
        lines += ["save v(outi_p) v(outi_n)",
                  f"tran 2p {run.switches_s()[-1] * 1e9:.4f}n 0 10p",
                  "let ring = v(outi_p) - v(outi_n)",
                  f"wrdata {run.name}.txt ring"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run_folder, fixture, name, runs):
    """Settled frequency of every segment of every run in one ngspice process, in order."""
    deck = run_folder / f"{name}.sp"
    deck.write_text(deck_text(fixture, runs))
    try:
        spice.run_ngspice(deck)
    except spice.BenchError as error:
        raise BenchError(str(error)) from None

    frequencies = []
    for run in runs:
        try:
            time, ring = read_ring(run_folder / f"{run.name}.txt")
            starts = [0.0] + run.switches_s()[:-1]
            for start, end, settle in zip(starts, run.switches_s(), run.settles):
                inside = (time >= start) & (time <= end)
                frequencies.append(settled_frequency(time[inside], ring[inside], settle, LAG_PERIODS))
        except NotSettled as error:
            raise RunNotSettled(f"{deck.name}, {run.name}: {error}") from None
        except MeasurementError as error:
            raise BenchError(f"{deck.name}, {run.name}: {error}") from None
    return frequencies


def make_run(name, codes, tune_v, lowest_hz, scale=1):
    """A run whose segments each last long enough at the lowest frequency that lowest_hz(code) allows."""
    settles = [scale * (KICK_SETTLE_PERIODS if index == 0 else SWITCH_SETTLE_PERIODS) for index in range(len(codes))]
    lengths = [(settle + WINDOW_PERIODS + LAG_PERIODS + SPARE_PERIODS) / lowest_hz(code)
               for settle, code in zip(settles, codes)]
    return Run(name, codes, tune_v, settles, lengths)


def simulate_settled(run_folder, fixture, name, make_runs):
    """simulate, once more with twice the settling periods where a segment had not settled.

    At ss_cold the ring creeps on for some 20 periods after the kick, where elsewhere it settles in 6.
    """
    try:
        return simulate(run_folder, fixture, name, make_runs(1))
    except RunNotSettled as error:
        print(f"model: {error}; run again with twice the settling periods", file=sys.stderr)
        return simulate(run_folder, fixture, f"{name}_longer", make_runs(2))


def sweep(run_folder, fixture):
    """Transistor frequencies: code 0 first, since it bounds every other run's length, then the chains and the
    tune points, four processes at most."""
    frequency_0 = simulate_settled(run_folder, fixture, "code0",
                                   lambda scale: [make_run("code0", [0], 0.0, lambda code: LOWEST_CODE0_HZ, scale)])[0]

    def lowest(code):
        return frequency_0 / (1 + LARGEST_UNIT_RATIO * code)

    def lowest_tuned(code, tune):
        return lowest(code) * (1 - LARGEST_TUNE_FALL if tune < 0 else 1)

    def processes(scale):
        chains = [make_run("chain_" + "_".join(map(str, codes)), codes, 0.0, lowest, scale) for codes in CHAINS]
        tunes = [make_run(f"tune_{'up' if tune > 0 else 'down'}", [TUNE_CODE], tune,
                          lambda code, tune=tune: lowest_tuned(code, tune), scale) for tune in TUNES_V]
        return [chains[0:1], chains[1:3], chains[3:5], chains[5:6] + tunes]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(simulate_settled, run_folder, fixture, f"sweep{index}",
                            lambda scale, index=index: processes(scale)[index]) for index in range(4)]
        results = [job.result() for job in jobs]
    runs_made = processes(1)

    band = {0: frequency_0}
    tuned = []
    for runs, frequencies in zip(runs_made, results):
        segments = [(code, run.tune_v) for run in runs for code in run.codes]
        for (code, tune), frequency in zip(segments, frequencies):
            if tune:
                tuned.append((code, tune, frequency))
            else:
                band[code] = frequency
    if sorted(band) != list(range(model.CODES)):
        raise BenchError(f"codes measured: {sorted(band)}")
    return [band[code] for code in range(model.CODES)], tuned


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        fixture = fixture_text()
        band, tuned = sweep(run_folder, fixture)
        codes = list(range(model.CODES)) + [code for code, _, _ in tuned]
        tunes = [0.0] * model.CODES + [tune for _, tune, _ in tuned]
        fitted = model.fit(codes, tunes, band + [frequency for _, _, frequency in tuned])
        error_pct = model.worst_error_pct(fitted, band)

        # CALIBRATION
        # jerboa_cal searches against the fitted model, and the code it ends on is then run on transistors.
        calibration = run_calibration(fitted.band(), window_cycles=32, workdir=run_folder / "calibration", seed=1)
        cal_code = calibration["code"]
        cal_hz = float(fitted.frequency(cal_code))
        centre_hz = simulate_settled(run_folder, fixture, "centre", lambda scale: [
            make_run("centre", [cal_code], 0.0, lambda code: cal_hz * (1 - LARGEST_TUNE_FALL), scale)])[0]
    except (BenchError, model.ModelError, CalibrationError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for code, frequency in enumerate(band):
        print(f"f_code{code}_ghz = {frequency / 1e9:.6f}")
    for code, tune, frequency in tuned:
        print(f"f_code{code}_{'up' if tune > 0 else 'down'}_ghz = {frequency / 1e9:.6f}")
    print(f"f0_ghz = {fitted.f0_hz / 1e9:.6f}")
    print(f"unit_ratio = {fitted.unit_ratio:.6f}")
    print(f"alpha = {fitted.alpha:.6f}")
    print(f"bit_deficit = {fitted.bit_deficit:.6f}")
    print(f"tune_gain_per_v = {fitted.tune_gain:.6f}")
    print(f"freq_error_pct = {error_pct:.4f}")
    print(f"final_us = {calibration['final_us']:.5f}")
    print(f"cal_code = {cal_code}")
    print(f"cal_fail = {calibration['cal_fail']}")
    print(f"cal_freq_ghz = {cal_hz / 1e9:.6f}")
    print(f"centre_freq_ghz = {centre_hz / 1e9:.6f}")
    print(f"centre_error_pct = {100 * abs(centre_hz / TARGET_HZ - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
