"""cocotb checks of jerboa_cal around the bank law of its own threshold table, run by bench/logic.py."""
import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import thresholds  # noqa: E402

from jerboa_iq.ring import Ring  # noqa: E402

REFERENCE_PERIOD_NS = 25
TARGET_HZ = thresholds.TARGET_HZ
UNIT_RATIO = thresholds.UNIT_RATIO
ALPHA = thresholds.ALPHA
WINDOWS = {0: thresholds.WINDOWS["long"], 1: thresholds.WINDOWS["short"]}
CALIBRATION_LIMIT_US = 4.0
STATES = {"Idle": 0, "Settle": 1, "Count": 2, "Wait": 3, "Decide": 4, "Done": 5}
RESET_VALUES = {"osc_en": 0, "code": 8, "tune_hold": 0, "cal_done": 0, "cal_fail": 0, "count": 0}


# BANK LAW AND EXPECTED RESULTS
def bank(f0):
    return [f0 * (1 + n * UNIT_RATIO) ** -ALPHA for n in range(16)]


def f0_for(position):
    """f(0) that puts the target at a code position: 4.3 lies 30% of the way from code 4 to code 5 in ratio."""
    low = math.floor(position)
    share = position - low
    ratio = (1 + low * UNIT_RATIO) ** ALPHA
    if low < 15:
        ratio *= ((1 + (low + 1) * UNIT_RATIO) / (1 + low * UNIT_RATIO)) ** (ALPHA * share)
    return TARGET_HZ * ratio


def expected_count(hertz, win_short):
    cycles, edges = WINDOWS[win_short]
    return edges * hertz / 16 * cycles * REFERENCE_PERIOD_NS * 1e-9


def nearest_code(frequencies, hertz):
    return min(range(16), key=lambda n: abs(math.log(frequencies[n] / hertz)))


def right_codes(frequencies, win_short):
    """Codes that a right search may end on: the nearest code to any frequency within one count of the target."""
    resolution = 1.05 / thresholds.target_count(*WINDOWS[win_short])
    return {nearest_code(frequencies, TARGET_HZ * math.exp(resolution * s / 20)) for s in range(-20, 21)}


class Check:
    """Collects the failed conditions of one cocotb test and raises them all at the end."""

    def __init__(self, dut):
        self.dut = dut
        self.failures = []

    def expect(self, condition, text):
        if not condition:
            self.failures.append(text)
            self.dut._log.error(text)

    def finish(self):
        assert not self.failures, "; ".join(self.failures)


def value(signal, name):
    raw = signal.value
    if not raw.is_resolvable:
        raise AssertionError(f"{name} is {raw}")
    return int(raw)


def outputs(dut):
    return {name: value(getattr(dut, name), name) for name in RESET_VALUES}


# SEARCH DRIVER
class Bench:
    """Clock and ring on the inputs for the whole test; each search changes the ring's frequencies."""

    def __init__(self, dut, seed):
        self.dut = dut
        self.rng = random.Random(seed)
        self.frequency = lambda code, time_ps: 0.0
        dut.rst_n.value = 0
        dut.win_short.value = 0
        dut.div_clk.value = 0
        cocotb.start_soon(Clock(dut.clk_ref, REFERENCE_PERIOD_NS, unit="ns").start())
        self.ring = Ring(dut, lambda code, time_ps: self.frequency(code, time_ps), self.rng)
        cocotb.start_soon(self.ring.run())
        self.windows = []
        cocotb.start_soon(self.watch_windows())

    async def watch_windows(self):
        """Edges of div_clk within each window as the reference domain makes it: (both edges, rising edges)."""
        while True:
            await RisingEdge(self.dut.window)
            opened = (self.ring.edges, self.ring.rising)
            await FallingEdge(self.dut.window)
            self.windows.append((self.ring.edges - opened[0], self.ring.rising - opened[1]))

    async def release(self):
        """Release reset at a seeded point between reference edges; returns the release time in ns."""
        await Timer(round(1000 * self.rng.uniform(1.0, REFERENCE_PERIOD_NS - 1.0)), unit="ps")
        self.dut.rst_n.value = 1
        return get_sim_time("ns")

    async def restart(self, frequency, win_short=0):
        """Reset for a seeded span with the new ring and window select, then release; returns the release time."""
        await Timer(1, unit="ns")
        self.dut.rst_n.value = 0
        self.windows = []
        self.frequency = frequency
        self.dut.win_short.value = win_short
        await Timer(round(1000 * self.rng.uniform(60.0, 120.0)), unit="ps")
        return await self.release()

    async def run(self, frequencies, win_short=0):
        release_ns = await self.restart(fixed(frequencies), win_short)
        return await search(self.dut, release_ns)


async def search(dut, release_ns, timeout_us=8.0, last_step=None):
    """Steps of one search from reset release to cal_done, or to step last_step where given: (trial code, count)
    each, and the end."""
    steps = []
    await ReadOnly()
    code = value(dut.code, "code")
    while True:
        await RisingEdge(dut.clk_ref)
        if get_sim_time("ns") - release_ns > timeout_us * 1000:
            raise AssertionError(f"search not ended within {timeout_us} us of reset release")
        await ReadOnly()
        new_code = value(dut.code, "code")
        done = value(dut.cal_done, "cal_done")
        if new_code != code or done:
            steps.append((code, value(dut.count, "count")))
        code = new_code
        if done or len(steps) == last_step:
            break
    return {"steps": steps, "code": code, "cal_fail": value(dut.cal_fail, "cal_fail"),
            "final_us": (get_sim_time("ns") - release_ns) / 1000}


def fixed(frequencies):
    return lambda code, time_ps: frequencies[code]


def judge_right(check, label, frequencies, win_short, result):
    """A ring that can reach the target: nearest code, cal_fail low, counts right, time within the limit."""
    allowed = right_codes(frequencies, win_short)
    check.expect(result["code"] in allowed, f"{label}: code {result['code']}, expected {sorted(allowed)}")
    check.expect(result["cal_fail"] == 0, f"{label}: cal_fail set on a band that reaches the target")
    check.expect(len(result["steps"]) == 4, f"{label}: {len(result['steps'])} steps")
    for trial, count in result["steps"]:
        expected = expected_count(frequencies[trial], win_short)
        check.expect(abs(count - expected) < 1, f"{label}: count {count} at code {trial}, expected {expected:.2f}")
    if win_short == 0:
        check.expect(result["final_us"] <= CALIBRATION_LIMIT_US, f"{label}: code final after {result['final_us']} us")


# TARGETS ACROSS THE BAND
# Positions of the target: above code 0 (within the allowance), between codes 0 and 1 either side of their
# midpoint, between middle codes, and below code 15.
POSITIONS = {"above_code_0": -0.6, "codes_0_1_near_0": 0.3, "codes_0_1_near_1": 0.7, "codes_4_5": 4.45,
             "codes_7_8": 7.55, "codes_11_12": 11.2, "below_code_15": 15.5}


def band_at(position):
    if position < 0:
        return bank(TARGET_HZ * (1 + UNIT_RATIO) ** (ALPHA * position))
    if position > 15:
        return bank(f0_for(15) * (1 + UNIT_RATIO) ** (ALPHA * (position - 15)))
    return bank(f0_for(position))


@cocotb.test()
@cocotb.parametrize(case=list(POSITIONS), win_short=[0, 1])
async def target_in_band(dut, case, win_short):
    bench = Bench(dut, 10 + list(POSITIONS).index(case) + 20 * win_short)
    frequencies = band_at(POSITIONS[case])
    check = Check(dut)
    judge_right(check, f"{case}, win_short {win_short}", frequencies, win_short,
                await bench.run(frequencies, win_short))
    check.finish()


@cocotb.test()
async def target_sweep(dut):
    """Seeded target positions over the whole band, long window."""
    bench = Bench(dut, 100)
    check = Check(dut)
    for index in range(12):
        position = bench.rng.uniform(0.0, 15.0)
        frequencies = bank(f0_for(position))
        judge_right(check, f"position {position:.3f}", frequencies, 0, await bench.run(frequencies))
    check.finish()


@cocotb.test()
async def nearest_code_within_one_count(dut):
    """The target 0.6% either side of the midpoint of codes 0 and 1: more than a count of the long window, and
    less than a count of a window that counts rising edges only."""
    bench = Bench(dut, 200)
    check = Check(dut)
    for offset in [-0.006, 0.006] * 6:
        frequencies = bank(f0_for(0.5) * math.exp(offset))
        judge_right(check, f"offset {offset:+.3f} from the 0/1 midpoint", frequencies, 0,
                    await bench.run(frequencies))
    check.finish()


# DECISION AT EACH TRIAL CODE
def keep_count(trial, win_short):
    target = thresholds.target_count(*WINDOWS[win_short])
    return math.floor(thresholds.threshold(trial, target, UNIT_RATIO, ALPHA)) + 1


def frequency_of_count(count, win_short):
    """Ring frequency whose window holds exactly this count of edges, whatever the phase."""
    cycles, edges = WINDOWS[win_short]
    return count * 16 / (edges * cycles * REFERENCE_PERIOD_NS * 1e-9)


@cocotb.test()
@cocotb.parametrize(win_short=[0, 1])
async def decision_at_every_trial_code(dut, win_short):
    """Each of the 16 decision paths visits four trial codes, so every trial code sees its least keeping
    count and one less: the first must keep the bit and the second must drop it."""
    bench = Bench(dut, 300 + win_short)
    check = Check(dut)
    for path in range(16):
        decisions = [(path >> (3 - bit)) & 1 for bit in range(4)]
        frequencies = [frequency_of_count(1, win_short)] * 16
        code = 8
        trials = []
        for bit, kept in enumerate(decisions):
            count = keep_count(code, win_short) - (0 if kept else 1)
            frequencies[code] = frequency_of_count(count, win_short)
            trials.append((code, count))
            if not kept:
                code &= ~(1 << (3 - bit))
            if bit < 3:
                code |= 1 << (2 - bit)

        result = await bench.run(frequencies, win_short)
        label = f"win_short {win_short}, decisions {decisions}"
        check.expect(result["steps"] == trials, f"{label}: steps {result['steps']}, expected {trials}")
        check.expect(result["code"] == code, f"{label}: final code {result['code']}, expected {code}")
    check.finish()


# BANDS THAT CANNOT REACH THE TARGET AND A WRONG div_clk
# The 4-cycle window's allowance is wider by its coarser count, so its bands lie further out.
FAILING_BANDS = {
    "too_slow": ({0: lambda: bank(TARGET_HZ * 0.94), 1: lambda: bank(TARGET_HZ * 0.84)}, 0),
    "too_fast": ({0: lambda: bank(f0_for(15) * 1.06), 1: lambda: bank(f0_for(15) * 1.16)}, 15),
    "eighth_of_target": ({0: lambda: bank(TARGET_HZ / 8), 1: lambda: bank(TARGET_HZ / 8)}, 0),
    "twice_the_band": ({0: lambda: bank(2 * f0_for(7.5)), 1: lambda: bank(2 * f0_for(7.5))}, 15),
    "div_clk_too_slow": ({0: lambda: [0.8e9] * 16, 1: lambda: [0.8e9] * 16}, 0),
    "div_clk_too_fast": ({0: lambda: [4.8e9] * 16, 1: lambda: [4.8e9] * 16}, 15),
}


@cocotb.test()
@cocotb.parametrize(case=list(FAILING_BANDS), win_short=[0, 1])
async def band_cannot_reach(dut, case, win_short):
    makers, code = FAILING_BANDS[case]
    bench = Bench(dut, 400 + list(FAILING_BANDS).index(case) + 20 * win_short)
    check = Check(dut)
    result = await bench.run(makers[win_short](), win_short)
    label = f"{case}, win_short {win_short}"
    check.expect(result["code"] == code, f"{label}: code {result['code']}, expected {code}")
    check.expect(result["cal_fail"] == 1, f"{label}: cal_fail low, steps {result['steps']}")
    check.finish()


@cocotb.test()
@cocotb.parametrize(win_short=[0, 1])
async def no_div_clk(dut, win_short):
    bench = Bench(dut, 500 + win_short)
    check = Check(dut)
    result = await bench.run([0.0] * 16, win_short)
    check.expect(result["cal_fail"] == 1, "cal_fail low without div_clk")
    check.expect(all(count == 0 for _, count in result["steps"]), f"counts {result['steps']} without div_clk")
    check.expect(result["code"] == 0, f"code {result['code']} without div_clk")
    check.finish()


# STALLS
async def state_reached(dut, state, step=None, cycles=None):
    """Wait for a reference edge after which the state machine is in this state (and step, cycle)."""
    while True:
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if value(dut.state, "state") != STATES[state]:
            continue
        if step is not None and value(dut.step, "step") != step:
            continue
        if cycles is not None and value(dut.cycles, "cycles") != cycles:
            continue
        return


class Stall:
    """A ring at fixed code frequencies whose divider stops between two moments of the search."""

    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.stopped = False

    def __call__(self, code, time_ps):
        return 0.0 if self.stopped else self.frequencies[code]


STALLS = {
    # stops 10 cycles into the first window, starts again in the second step's wait
    "late_count": (("Count", 0, 10), ("Wait", 1, 1)),
    # stops 10 cycles into the first window, starts again in its own wait: a partial count
    "partial_window": (("Count", 0, 10), ("Wait", 0, 1)),
    # stops across the end of the second window and into the third
    "across_windows": (("Count", 1, 30), ("Count", 2, 20)),
}


@cocotb.test()
@cocotb.parametrize(case=list(STALLS))
async def div_clk_stall(dut, case):
    """After a stall every count is its own window's count or 0, and cal_fail is set."""
    (stop_state, stop_step, stop_cycle), (go_state, go_step, go_cycle) = STALLS[case]
    frequencies = bank(f0_for(7.3))
    stall = Stall(frequencies)
    bench = Bench(dut, 600 + list(STALLS).index(case))

    async def control():
        await state_reached(dut, stop_state, stop_step, stop_cycle)
        stall.stopped = True
        await state_reached(dut, go_state, go_step, go_cycle)
        stall.stopped = False

    release_ns = await bench.restart(stall)
    cocotb.start_soon(control())
    result = await search(dut, release_ns)
    check = Check(dut)
    check.expect(result["cal_fail"] == 1, f"{case}: cal_fail low after a stall, steps {result['steps']}")
    check.expect(len(bench.windows) == len(result["steps"]) == 4,
                 f"{case}: {len(bench.windows)} windows and steps {result['steps']}")
    for index, ((trial, count), (edges, _)) in enumerate(zip(result["steps"], bench.windows)):
        check.expect(count == 0 or abs(count - edges) <= 1,
                     f"{case}: step {index} took count {count} at code {trial}, its own window held {edges} edges")
    check.finish()


# FIRST STEP AGAINST THE DIVIDER'S PHASE
# Code-8 frequencies of the sign-off corners on transistors: f_code8_ghz of the model bench (whole analog circuit,
# extracted core, zero tune) in a signoff sim of that bench at the four corners on commit 3ba596e.
CODE8_HZ = {"tt": 2.250082e9, "ss_hot": 1.862647e9, "ss_cold": 2.289218e9, "ff_cold": 2.780006e9}
PHASES = 32


@cocotb.test()
async def first_step_at_every_phase(dut):
    """4-cycle window at each corner's code-8 frequency, with the divider's start stepped over a whole div_clk
    period against clk_ref. The first step must follow the frequency against the code-8 threshold at every
    phase. The wrong steps of each corner go to the file named by JERBOA_FIRST_STEP_RESULT."""
    bench = Bench(dut, 900)
    check = Check(dut)
    threshold = thresholds.threshold(8, thresholds.target_count(*WINDOWS[1]), UNIT_RATIO, ALPHA)
    wrong = {}
    for corner, hertz in CODE8_HZ.items():
        should_keep = expected_count(hertz, 1) >= threshold
        wrong[corner] = 0
        counts = set()
        for index in range(PHASES):
            bench.ring.start_phase = index / PHASES
            release_ns = await bench.restart(fixed([hertz] * 16), 1)
            result = await search(dut, release_ns, timeout_us=2.0, last_step=1)
            counts.add(result["steps"][0][1])
            if result["code"] >> 3 != should_keep:
                wrong[corner] += 1
        dut._log.info(f"{corner}: {hertz / 1e9:.4f} GHz, {expected_count(hertz, 1):.2f} counts against threshold "
                      f"{threshold:.3f}, counts {sorted(counts)}, {wrong[corner]} of {PHASES} first steps wrong")
        check.expect(wrong[corner] == 0, f"{corner}: first step wrong at {wrong[corner]} of {PHASES} phases")
    bench.ring.start_phase = None

    with open(os.environ["JERBOA_FIRST_STEP_RESULT"], "w") as output:
        json.dump({"phases": PHASES, "wrong": wrong}, output)
    check.finish()


# WINDOW SELECT
@cocotb.test()
@cocotb.parametrize(win_short=[0, 1])
async def win_short_moves_during_search(dut, win_short):
    """win_short held through reset release, then toggled at seeded times: the search keeps the window it
    sampled."""
    frequencies = bank(f0_for(6.4))
    bench = Bench(dut, 800 + win_short)
    release_ns = await bench.restart(fixed(frequencies), win_short)

    async def toggle():
        await Timer(60, unit="ns")
        while True:
            await Timer(round(1000 * bench.rng.uniform(20, 400)), unit="ps")
            dut.win_short.value = 1 - int(dut.win_short.value)

    cocotb.start_soon(toggle())
    result = await search(dut, release_ns)
    check = Check(dut)
    judge_right(check, f"win_short {win_short} toggling", frequencies, win_short, result)
    expected_us = (2 + 2 + 4 * (WINDOWS[win_short][0] + 4) + 1) * REFERENCE_PERIOD_NS / 1000
    check.expect(abs(result["final_us"] - expected_us) < 0.1,
                 f"win_short {win_short} toggling: code final after {result['final_us']} us, the window sampled "
                 f"at release gives {expected_us} us")
    check.finish()


# RESET IN EVERY STATE
RESET_POINTS = [("Idle", None), ("Settle", None), ("Done", None)] + [
    (state, step) for state in ("Count", "Wait", "Decide") for step in range(4)]


@cocotb.test()
@cocotb.parametrize(point=RESET_POINTS)
async def reset_during_search(dut, point):
    """Reset asserted in a state of the search: outputs at their reset values at once, then a right search."""
    state, step = point
    frequencies = bank(f0_for(9.6))
    bench = Bench(dut, 1000 + RESET_POINTS.index(point))
    await bench.restart(fixed(frequencies))
    await state_reached(dut, state, step)

    # Asserted partway through the cycle, for a seeded span that may cover one div_clk edge or many.
    await Timer(round(1000 * bench.rng.uniform(1.0, REFERENCE_PERIOD_NS - 1.0)), unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    check = Check(dut)
    label = f"reset in {state}" + ("" if step is None else f", step {step}")
    check.expect(outputs(dut) == RESET_VALUES, f"{label}: outputs {outputs(dut)} under reset")
    await Timer(round(1000 * bench.rng.uniform(5.0, 300.0)), unit="ps")
    check.expect(outputs(dut) == RESET_VALUES, f"{label}: outputs {outputs(dut)} later under reset")

    release_ns = await bench.release()
    judge_right(check, label, frequencies, 0, await search(dut, release_ns))
    check.finish()
