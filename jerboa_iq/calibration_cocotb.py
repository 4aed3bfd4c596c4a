"""cocotb side of run_calibration: one search of jerboa_cal driven by a ring at fixed code frequencies."""
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from jerboa_iq.ring import Ring, fixed_bank

REFERENCE_PERIOD_NS = 25
RESET_NS = 200
TIMEOUT_US = 20


def resolved(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is {value}")
    return int(value)


@cocotb.test()
async def calibration(dut):
    with open(os.environ["JERBOA_CAL_INPUT"]) as source:
        settings = json.load(source)
    rng = random.Random(settings["seed"])

    dut.rst_n.value = 0
    dut.win_short.value = settings["win_short"]
    dut.div_clk.value = 0
    cocotb.start_soon(Clock(dut.clk_ref, REFERENCE_PERIOD_NS, unit="ns").start())
    cocotb.start_soon(Ring(dut, fixed_bank(settings["frequencies_hz"]), rng).run())

    # Release between two reference edges, at a seeded point of the period.
    await Timer(round(1000 * (RESET_NS + rng.uniform(1.0, REFERENCE_PERIOD_NS - 1.0))), unit="ps")
    dut.rst_n.value = 1
    release_ns = get_sim_time("ns")

    # Every decision but the last sets the next trial bit, so code changes; the last raises cal_done.
    counts = []
    await ReadOnly()
    code = resolved(dut.code, "code")
    while True:
        await RisingEdge(dut.clk_ref)
        if get_sim_time("ns") - release_ns > TIMEOUT_US * 1000:
            raise AssertionError(f"no cal_done within {TIMEOUT_US} us of reset release")
        await ReadOnly()
        new_code = resolved(dut.code, "code")
        done = resolved(dut.cal_done, "cal_done")
        if new_code != code or done:
            counts.append(resolved(dut.count, "count"))
        code = new_code
        if done:
            break

    result = {
        "final_us": (get_sim_time("ns") - release_ns) / 1000,
        "code": code,
        "cal_fail": resolved(dut.cal_fail, "cal_fail"),
        "counts": counts,
    }
    with open(os.environ["JERBOA_CAL_RESULT"], "w") as output:
        json.dump(result, output)
