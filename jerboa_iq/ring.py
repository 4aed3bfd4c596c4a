"""Behavioural ring and divider for cocotb benches of jerboa_cal."""
import math

from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

DIVIDE = 16


class Ring:
    """Toggles div_clk at the ring frequency of the current code divided by 16 while osc_en is high.

    frequency(code, time_ps) gives the ring frequency in Hz; 0 stops the divider where it is. The divider's
    phase is continuous: the rate follows a code change at once, and a time-dependent frequency is read again
    at every clk_ref edge. Edge times are kept exact and only rounded to the simulator's picosecond when
    scheduled, so the resolution adds no drift. After enable the first edge comes at a random phase, or at
    start_phase (a share of a div_clk cycle) where a bench sets it.
    """

    def __init__(self, dut, frequency, rng):
        self.dut = dut
        self.frequency = frequency
        self.rng = rng
        self.start_phase = None
        self.edges = 0
        self.rising = 0

    def running(self):
        return self.dut.osc_en.value.is_resolvable and int(self.dut.osc_en.value) == 1

    def rate(self, time_ps):
        """div_clk cycles a picosecond at the current code."""
        value = self.dut.code.value
        if not value.is_resolvable:
            raise AssertionError(f"code is {value} while the ring runs")
        hertz = self.frequency(int(value), time_ps)
        if not (math.isfinite(hertz) and hertz >= 0):
            raise AssertionError(f"ring frequency {hertz} at code {int(value)}")
        return hertz / DIVIDE * 1e-12

    async def run(self):
        level = 0
        self.dut.div_clk.value = level
        while True:
            if not self.running():
                await RisingEdge(self.dut.osc_en)
                continue

            # phase in div_clk cycles; an edge falls on every half cycle
            phase = -(self.rng.uniform(0.0, 1.0) if self.start_phase is None else self.start_phase)
            phase_time = float(get_sim_time("ps"))
            while self.running():
                rate = self.rate(phase_time)
                boundary = (math.floor(2 * phase) + 1) / 2
                edge_timer = None
                wakes = [self.dut.code.value_change, self.dut.osc_en.value_change, RisingEdge(self.dut.clk_ref)]
                if rate > 0:
                    edge_time = phase_time + (boundary - phase) / rate
                    wait_ps = max(1, round(edge_time) - get_sim_time("ps"))
                    edge_timer = Timer(wait_ps, unit="ps")
                    wakes.append(edge_timer)

                fired = await First(*wakes)
                if fired is edge_timer:
                    phase, phase_time = boundary, edge_time
                else:
                    now = float(get_sim_time("ps"))
                    phase += rate * (now - phase_time)
                    phase_time = now
                    # another wake within the picosecond of rounding before the edge
                    if not (rate > 0 and phase >= boundary):
                        continue
                level ^= 1
                self.dut.div_clk.value = level
                self.edges += 1
                self.rising += level


def fixed_bank(frequencies_hz):
    """A frequency function of the code alone from a list indexed by code."""
    values = [float(f) for f in frequencies_hz]
    if len(values) != 16 or not all(math.isfinite(f) and f >= 0 for f in values):
        raise ValueError(f"need 16 finite, non-negative frequencies, got {frequencies_hz!r}")
    return lambda code, time_ps: values[code]
