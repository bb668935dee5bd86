from dataclasses import dataclass

from cocotb.triggers import Timer

from model.params import Params
from model.sampled import PERIOD_NS, Controls, SampledLoop

PERIOD_PS = round(PERIOD_NS * 1000)
REFERENCE_HZ = 50e6

REG_CTRL = 0
REG_DIV = 1
REG_BAND = 2
REG_STATUS = 3

CTRL_PD = 1
CTRL_BYPASS = 2
CTRL_OVERRIDE = 4
CTRL_RESTART = 8

DIV_REFUSED = 16
STATUS_STOP = 1 << 15

STATE_NAMES = ["start", "calibrate", "search", "end_count", "gain", "calculate", "release",
               "acquire", "locked", "cal_fail", "no_reference", "close", "power_down"]

OUTPUTS = ["en", "psel", "pen", "hold", "ic", "band", "p", "cnt_en", "cnt_clr",
           "gate", "bypass", "lor", "locked", "reg_rdata"]


@dataclass
class Window:
    band: int
    preset: int
    held: bool                              # pump on hold and C1 on a preset
    start: int                              # cycle the window opened
    cycles: int = 0
    count: int = 0
    reference_cycles: int = 0               # cycles with a reference edge

    @property
    def gap(self):
        return self.reference_cycles != self.cycles


@dataclass
class Status:
    locked: int
    lol: int
    lor: int
    cal_fail: int
    state: str
    icode: int
    stop: int

    @classmethod
    def decode(cls, word):
        state = (word >> 4) & 15
        return cls(locked=word & 1, lol=(word >> 1) & 1, lor=(word >> 2) & 1,
                   cal_fail=(word >> 3) & 1,
                   state=STATE_NAMES[state] if state < len(STATE_NAMES) else f"state{state}",
                   icode=(word >> 8) & 127, stop=(word >> 15) & 1)


class Harness:
    """The sequencer in a loop with the sampled model, one reference cycle a step.

    The bench plays the prescaler (q and tick from the model's div2 edges), the lock
    detector (wide from the PFD pulse against lockdet_s) and the output buffer. Every cycle
    it holds clk_out to its priority (bypass gives the reference, else the PLL clock only
    while locked, else low), and it checks the clock on every edge while the gate is open.
    """

    def __init__(self, dut, params, slow=1.0, phase_ns=0.0, tolerance=0.02):
        self.dut = dut
        self.params = params
        self.loop = SampledLoop(params, slow)
        self.phase_ns = phase_ns
        self.tolerance = tolerance
        self.reference = True
        self.reference_offset_ns = 0.0
        self.lockdet_stuck = False
        self.cycle = 0
        self.release_cycle = None
        self.locked_cycle = None
        self.out = {}
        self.last = None                    # model cycle of the last step
        self.errors = []
        self.windows = []
        self.open_window = None
        self.writes = []
        self.read_address = REG_STATUS
        self.rdata_address = REG_STATUS
        self.swap_at_release = None
        self.release_next = False
        self.div2_edit = (0, 0)             # cycles left, edges added (negative: removed) a cycle
        self.ctrl = 0                       # ctrl register as written

        # prescaler and tick
        self.q = 0
        self.tick_count = 0
        self.carried = []

        # output clock
        self.last_gate = 0
        self.last_bypass = 0
        self.last_locked = 0
        self.locked_cycles = 0
        self.bypass_cycles = 0
        self.last_setting = None
        self.last_edge_ns = None
        self.clock_edges = 0
        self.worst_period_error = 0.0
        self.fast_edges = 0

    # ERRORS
    def fail(self, text):
        if len(self.errors) < 20:
            self.errors.append(f"cycle {self.cycle}: {text}")

    def check(self, condition, text):
        if not condition:
            self.fail(text)
        return condition

    # RESET
    async def reset(self, cycles=4, reference=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = REG_STATUS
        dut.reg_wdata.value = 0
        dut.q.value = 0
        dut.tick.value = 0
        dut.wide.value = 0
        self.reference = reference
        await Timer(1, unit="ps")
        for _ in range(cycles):
            await self.step()
        self.release_next = True
        await self.step()

    # REGISTER PORT
    def write(self, address, value):
        self.writes.append((address, value))

    # DIV2 EDITS
    def edit_div2(self, cycles, change):
        """Add change div2 edges in each of the next cycles, or remove -change of them."""
        self.div2_edit = (cycles, change)

    async def read(self, address):
        self.read_address = address
        await self.step()
        self.read_address = REG_STATUS
        return self.out["reg_rdata"]

    def status(self):
        """Status of the last step, or None if that step read another register."""
        return Status.decode(self.out["reg_rdata"]) if self.rdata_address == REG_STATUS else None

    # ONE REFERENCE CYCLE
    async def step(self):
        dut = self.dut
        if self.reference:
            dut.clk.value = 1
        await Timer(1, unit="ps")

        out = {}
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if value.is_resolvable:
                out[name] = int(value)
            else:
                out[name] = 0
                if int(dut.rst_n.value):
                    self.fail(f"{name} is unknown ({value})")
        self.out = out
        if out["locked"] and self.locked_cycle is None and self.release_cycle is not None:
            self.locked_cycle = self.cycle

        if self.writes:
            address, value = self.writes.pop(0)
            if address == REG_CTRL and int(dut.rst_n.value):
                self.ctrl = value & ~CTRL_RESTART
            dut.reg_write.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            self.rdata_address = address
        else:
            dut.reg_write.value = 0
            dut.reg_addr.value = self.read_address
            self.rdata_address = self.read_address
        await Timer(1, unit="ps")
        out["reg_rdata"] = int(dut.reg_rdata.value) if dut.reg_rdata.value.is_resolvable else 0

        if self.swap_at_release is not None and not out["hold"] and not out["pen"]:
            self.loop.use_params(self.swap_at_release)
            self.swap_at_release = None

        controls = Controls(
            en=bool(out["en"]), preset=out["psel"], preset_en=bool(out["pen"]),
            hold=bool(out["hold"]), icode=out["ic"], band=out["band"], divide_p=out["p"],
            reference=self.reference, reference_offset_ns=self.reference_offset_ns)
        left, change = self.div2_edit
        if left:
            self.loop.div2_change = change
            self.div2_edit = (left - 1, change)
        cycle = self.loop.cycle(controls)
        self.last = cycle

        events = self._prescaler(cycle, out)
        if self.release_next:
            # reset released a quarter period after an edge, away from the clock
            events.append((PERIOD_PS // 4, "rst_n", 1))
            self.release_next = False
            self.release_cycle = self.cycle + 1
        # lockdet moves wide on the falling edge of the reference and holds it while the reference is missing
        if self.reference:
            wide = int(abs(cycle.pfd_pulse_ns) > self.params.lockdet_s * 1e9 and not self.lockdet_stuck)
            events.append((PERIOD_PS // 2, "clk", 0))
            events.append((PERIOD_PS // 2, "wide", wide))
        self._output_clock(cycle, out)

        now = 2
        for at, name, value in sorted(events, key=lambda event: event[0]):
            at = max(at, now)
            if at > now:
                await Timer(at - now, unit="ps")
                now = at
            getattr(dut, name).value = value
        await Timer(PERIOD_PS - now, unit="ps")
        self.cycle += 1

    # PRESCALER, TICK AND WINDOW LOG
    def _prescaler(self, cycle, out):
        edges = sorted(self.carried + [t + self.phase_ns for t in cycle.div2_edges_ns])
        self.carried = [t - PERIOD_NS for t in edges if t >= PERIOD_NS]
        edges = [t for t in edges if t < PERIOD_NS]
        events = []

        counting = out["cnt_en"] and not out["cnt_clr"]
        if counting and self.open_window is None:
            self.open_window = Window(band=out["band"], preset=out["psel"],
                                      held=bool(out["pen"] and out["hold"]), start=self.cycle)
        if not counting and self.open_window is not None:
            self.windows.append(self.open_window)
            self.open_window = None
        if out["cnt_clr"] and self.q:
            self.q = 0
            events.append((2, "q", 0))

        last_count_ps = None
        for t in edges:
            at = min(max(round(t * 1000), 3), PERIOD_PS - 2)
            old_tick = self.tick_count >= 8
            self.tick_count = (self.tick_count + 1) % 16
            if (self.tick_count >= 8) != old_tick:
                events.append((at, "tick", int(self.tick_count >= 8)))
            if counting:
                old_msb = self.q >> 3
                self.q = (self.q + 1) % 16
                if self.q >> 3 != old_msb:
                    events.append((at, "q", self.q))
                last_count_ps = at
        if counting:
            self.open_window.cycles += 1
            self.open_window.reference_cycles += int(self.reference)
            self.open_window.count += sum(1 for _ in edges)
            if last_count_ps is not None:
                events.append((last_count_ps, "q", self.q))
        return events

    # OUTPUT BUFFER AND CLOCK CHECK
    def _output_clock(self, cycle, out):
        gate, bypass, locked = out["gate"], out["bypass"], out["locked"]
        if bypass != self.last_bypass and (gate or self.last_gate):
            self.fail("bypass switched while the output gate was open")
        pll_shown = (gate and not bypass) or (self.last_gate and not self.last_bypass)
        if (out["band"], out["p"]) != self.last_setting and pll_shown:
            self.fail("band or P changed while the PLL clock could reach clk_out")
        self.last_setting = (out["band"], out["p"])

        # priority of clk_out; the select may keep the gate closed for four cycles around a switch,
        # and without a reference the sequencer cannot open it
        bypass_set = bool(self.ctrl & CTRL_BYPASS)
        present = self.reference
        self.bypass_cycles = self.bypass_cycles + 1 if present and bypass and bypass_set else 0
        self.locked_cycles = self.locked_cycles + 1 if present and locked and not bypass and not bypass_set else 0
        if gate and not bypass and not locked:
            self.fail("PLL clock on clk_out while locked is low")
        if self.bypass_cycles > 4 and not gate:
            self.fail("bypass set but clk_out held low")
        if self.locked_cycles > 4 and not gate:
            self.fail("locked but clk_out held low")

        if gate and not bypass and cycle.div2_edges_ns:
            target_ns = 1e9 / (REFERENCE_HZ * 2 * out["p"])
            times = [self.cycle * PERIOD_NS + t for t in cycle.div2_edges_ns]
            if self.last_edge_ns is not None and self.last_gate and not self.last_bypass:
                times.insert(0, self.last_edge_ns)
            for a, b in zip(times, times[1:]):
                # each div2 interval holds two output periods
                period = (b - a) / 2
                error = period / target_ns - 1
                self.clock_edges += 2
                if abs(error) > abs(self.worst_period_error):
                    self.worst_period_error = error
                # a slow clock is harmless to the cores, a fast one is not
                if error < -self.tolerance:
                    self.fast_edges += 1
                    self.fail(f"clk_out period {period:.4f} ns against {target_ns:.4f} ns")
            self.last_edge_ns = times[-1]
        elif cycle.div2_edges_ns:
            self.last_edge_ns = self.cycle * PERIOD_NS + cycle.div2_edges_ns[-1]
        if gate and bypass:
            self.clock_edges += int(self.reference)

        self.last_gate, self.last_bypass, self.last_locked = gate, bypass, locked

    # RUNNING
    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles, or until until(self) holds; True if it held."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    def lock_time_us(self):
        """Reset release to the first edge with locked asserted."""
        if self.locked_cycle is None:
            return None
        release_ns = (self.release_cycle - 1) * PERIOD_NS + PERIOD_NS / 4
        return (self.locked_cycle * PERIOD_NS - release_ns) / 1000

    def search_counts(self, since=0):
        """Counts of the band search and its end counts, from the window log.

        A repeated window replaces the one before it. Band 0 at the middle preset is
        counted only at the end of the search.
        """
        counts, ends = {}, {}
        for window in self.windows:
            if window.start < since or window.reference_cycles != 32:
                continue
            if window.preset == 1 and window.band:
                counts[window.band] = window.count
            else:
                ends[(window.band, window.preset)] = window.count
        return counts, ends

    def gain_counts(self, since=0):
        """Low, middle and high 64-cycle counts of the last gain step, with the pump on hold.

        A repeated window replaces the one before it at the same preset.
        """
        runs = [window for window in self.windows
                if window.start >= since and window.reference_cycles == 64 and window.held]
        picked = []
        for window in reversed(runs):
            if window.preset == 2 - len(picked):
                picked.append(window)
            elif not picked or window.preset != picked[-1].preset:
                break
            if len(picked) == 3:
                break
        if len(picked) < 3:
            return None
        high, mid, low = picked
        return low.count, mid.count, high.count


# COMMON STEPS
async def start_up(dut, divide_n, params=None, slow=1.0, phase_ns=0.0, reference=True):
    harness = Harness(dut, params or Params.typical(), slow=slow, phase_ns=phase_ns)
    await harness.reset(reference=reference)
    if divide_n != 20:
        # the register block leaves reset two reference edges after the pin
        await harness.run(3)
        harness.write(REG_DIV, divide_n // 2)
    return harness


def locked(harness):
    return harness.out["locked"] == 1


def decided(harness):
    status = harness.status()
    return harness.out["locked"] == 1 or (status is not None and status.cal_fail)
