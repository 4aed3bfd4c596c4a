"""Behavioural ring and divider for cocotb benches of jerboa_cal."""
import math

from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

DIVIDE = 16


class Ring:
    """Toggles div_clk at the frequency of the current code while osc_en is high.

    frequency(code, time_ps) gives the ring frequency in Hz; 0 leaves div_clk static. Each half period takes
    the frequency at its start, and edges are placed at rounded absolute times so that the picosecond
    resolution adds no drift. The first edge after enable comes at a random phase of the first period.
    """

    def __init__(self, dut, frequency, rng):
        self.dut = dut
        self.frequency = frequency
        self.rng = rng
        self.edges = 0

    def running(self):
        return self.dut.osc_en.value.is_resolvable and int(self.dut.osc_en.value) == 1

    def code(self):
        value = self.dut.code.value
        if not value.is_resolvable:
            raise AssertionError(f"code is {value} while the ring runs")
        return int(value)

    async def run(self):
        level = 0
        self.dut.div_clk.value = level
        while True:
            if not self.running():
                await RisingEdge(self.dut.osc_en)
                continue

            now_ps = get_sim_time("ps")
            hertz = self.frequency(self.code(), now_ps)
            if not hertz > 0:
                await Timer(1, unit="ns")
                continue
            next_ps = now_ps + self.rng.uniform(0.0, 1.0) * DIVIDE / hertz * 1e12

            while self.running():
                wait_ps = round(next_ps) - get_sim_time("ps")
                if wait_ps > 0:
                    await Timer(wait_ps, unit="ps")
                if not self.running():
                    break
                level ^= 1
                self.dut.div_clk.value = level
                self.edges += 1

                hertz = self.frequency(self.code(), get_sim_time("ps"))
                if not hertz > 0:
                    break
                next_ps += DIVIDE / hertz / 2 * 1e12


def fixed_bank(frequencies_hz):
    """A frequency function of the code alone from a list indexed by code."""
    values = [float(f) for f in frequencies_hz]
    if len(values) != 16 or not all(math.isfinite(f) and f >= 0 for f in values):
        raise ValueError(f"need 16 finite, non-negative frequencies, got {frequencies_hz!r}")
    return lambda code, time_ps: values[code]
