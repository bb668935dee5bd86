from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from model.params import REFERENCE_PERIOD_S

PERIOD_NS = REFERENCE_PERIOD_S * 1e9
STEPS = 40                                  # filter steps a reference cycle
STEP_NS = PERIOD_NS / STEPS
START_TIMES = ("bias_start_s", "preset_start_s", "preset_rise_s", "preset_fall_s")


@dataclass
class Controls:
    en: bool = True                         # bias, vbg, regulator and ring on
    preset: int = 1                         # 0 low, 1 middle, 2 high
    preset_en: bool = True                  # C1 held at the preset
    hold: bool = True                       # pump tristated
    icode: int = 64
    band: int = 0
    divide_p: int = 10                      # N = 2P
    reference: bool = True                  # a reference edge arrives in this cycle
    reference_offset_ns: float = 0.0


@dataclass
class Cycle:
    div2_edges_ns: list = field(default_factory=list)
    feedback_edges_ns: list = field(default_factory=list)
    pfd_pulse_ns: float = 0.0               # up positive
    vctrl_v: float = 0.0
    rail_v: float = 0.0
    ring_hz: float = 0.0


class SampledLoop:
    def __init__(self, params, slow=1.0):
        self.slow = slow
        self.div2_top_hz = None             # div2 gives no edge while the ring runs faster
        self.div2_change = 0                # div2 edges added (or, negative, removed) in the next cycle
        self.time_ns = 0.0
        self.state = np.zeros(3)            # vctrl, c1, rail
        self.ring_cycles = 0.0
        self.div2_count = 0
        self.pending_feedback = []
        self.up_since = None
        self.dn_since = None
        self.reset_at = None
        self.en_since = None                # time en rose, None while it is low
        self.ramp = None                    # (start ns, length ns, from V, to V) of the presets on C1
        self.starting = False               # the first ramp after en rose is still running
        self.use_params(params)

    def use_params(self, params):
        params.check()
        missing = [name for name in START_TIMES if not (getattr(params, name) or 0) > 0]
        if missing:
            raise ValueError(f"the sampled model needs the start times {', '.join(missing)}")
        self.params = params
        self._steps = {}

    # FILTER AND REGULATOR
    def _step_matrices(self, regulating, preset_en):
        """With preset_en, the presets hold C1 at the ramp and C1's own row stays still."""
        key = (regulating, preset_en)
        if key not in self._steps:
            p = self.params
            g = 1 / p.r_ohm
            wr = 2 * np.pi * p.reg_bandwidth_hz
            free = 0.0 if preset_en else 1.0
            a = np.array([[-g / p.c2_f, g / p.c2_f, 0.0],
                          [free * g / p.c1_f, -free * g / p.c1_f, 0.0],
                          [wr if regulating else 0.0, 0.0, -wr]])
            # inputs: pump current and rail offset
            b = np.array([[1 / p.c2_f, 0.0],
                          [0.0, 0.0],
                          [0.0, wr if regulating else 0.0]])
            augmented = np.zeros((5, 5))
            augmented[:3, :3] = a
            augmented[:3, 3:] = b
            discrete = expm(augmented * STEP_NS * 1e-9)
            self._steps[key] = (discrete[:3, :3], discrete[:3, 3:])
        return self._steps[key]

    # PRESETS
    def _preset_ramp(self, target, now):
        """C1 moves in a straight line and reaches the preset exactly at the measured time."""
        p = self.params
        if self.ramp is not None and self.ramp[3] == target:
            return
        here = float(self.state[1])
        if self.starting and self.ramp is None:
            # The presets follow vbg up from nothing and pull C1 with them, so every
            # start runs from 0 V over the measured time, whatever C1 held before.
            here = 0.0
            length = p.preset_start_s
        else:
            self.starting = False
            length = p.preset_rise_s if target > here else p.preset_fall_s
        self.ramp = (now, length * 1e9, here, target)

    def _preset_at(self, t):
        start, length, here, target = self.ramp
        share = min(max((t - start) / length, 0.0), 1.0)
        return here + share * (target - here)

    # PHASE DETECTOR
    def _pfd_edge(self, kind, t):
        if self.reset_at is not None:
            return                          # edge lost while the flip-flops are in reset
        if kind == "ref" and self.up_since is None:
            self.up_since = t
        if kind == "fb" and self.dn_since is None:
            self.dn_since = t
        if self.up_since is not None and self.dn_since is not None:
            self.reset_at = t + self.params.pfd_reset_s * 1e9

    def _current(self, up_a, dn_a):
        return (up_a if self.up_since is not None else 0.0) - (dn_a if self.dn_since is not None else 0.0)

    def _pulse_width(self, end):
        up = end - self.up_since if self.up_since is not None else 0.0
        dn = end - self.dn_since if self.dn_since is not None else 0.0
        return up if up >= dn else -dn

    # ONE REFERENCE CYCLE
    def cycle(self, controls):
        p = self.params
        start = self.time_ns
        out = Cycle()
        widest = 0.0
        if not controls.en:
            self.en_since = None
            self.starting = False
        elif self.en_since is None:
            self.en_since = start
            self.starting = True
        driving = bool(controls.en and controls.preset_en)
        if not driving:
            self.ramp = None
        # the regulator has no bias current before the bias cell has started
        bias_at = self.en_since + p.bias_start_s * 1e9 if controls.en else None
        regulating = bias_at is not None and start >= bias_at
        discrete, inputs = self._step_matrices(regulating, driving)
        preset_v = p.presets_v[min(max(controls.preset, 0), 2)]
        up_a = 0.0 if controls.hold else p.icp_up_a[controls.icode]
        dn_a = 0.0 if controls.hold else p.icp_dn_a[controls.icode]
        divide_p = controls.divide_p
        reference_at = start + controls.reference_offset_ns % PERIOD_NS if controls.reference else None
        change, added, removed = self.div2_change, 0, 0
        self.div2_change = 0
        top = p.rail_top()

        for step in range(STEPS):
            t0 = start + step * STEP_NS
            t1 = t0 + STEP_NS

            # ring and dividers
            frequency = p.ring_frequency(controls.band, self.state[2]) * self.slow if controls.en else 0.0
            stopped = self.div2_top_hz is not None and frequency > self.div2_top_hz
            before = self.ring_cycles
            self.ring_cycles += frequency * STEP_NS * 1e-9
            next_edge = 2 * (np.floor(before / 2) + 1)
            while next_edge <= self.ring_cycles:
                crossing = t0 + (next_edge - before) / frequency * 1e9
                next_edge += 2
                if stopped:
                    continue
                if removed < -change:
                    removed += 1
                    continue
                # an added edge follows one ring period after a true one
                times = [crossing]
                if added < change:
                    added += 1
                    times.append(crossing + 1e9 / frequency)
                for time in times:
                    out.div2_edges_ns.append(time + (p.div2_delay_s or 0.0) * 1e9 - start)
                    self.div2_count += 1
                    if self.div2_count >= divide_p:
                        self.div2_count = 0
                        self.pending_feedback.append(time + p.div_delay_s * 1e9)

            # detector events in time order
            events = []
            if reference_at is not None and t0 <= reference_at < t1:
                events.append((reference_at, "ref"))
            events += [(t, "fb") for t in self.pending_feedback if t < t1]
            self.pending_feedback = [t for t in self.pending_feedback if t >= t1]
            events.sort()
            charge = 0.0
            now = t0
            while True:
                candidates = events[:1]
                if self.reset_at is not None:
                    candidates.append((self.reset_at, "reset"))
                nearest = min(candidates) if candidates else (t1, None)
                t, kind = (nearest if nearest[0] < t1 else (t1, None))
                t = max(t, now)
                charge += self._current(up_a, dn_a) * (t - now) * 1e-9
                now = t
                if kind is None:
                    break
                if kind == "reset":
                    width = self._pulse_width(t)
                    widest = width if abs(width) > abs(widest) else widest
                    self.up_since = self.dn_since = self.reset_at = None
                    continue
                events.pop(0)
                self._pfd_edge(kind, t)
                if kind == "fb":
                    out.feedback_edges_ns.append(t - start)

            # filter and rail
            if driving:
                self._preset_ramp(preset_v, t0)
                self.state[1] = self._preset_at(t0 + STEP_NS / 2)
            if not regulating and bias_at is not None and t0 >= bias_at:
                regulating = True
                discrete, inputs = self._step_matrices(regulating, driving)
            drive = np.array([charge / (STEP_NS * 1e-9), p.reg_offset_v])
            self.state = discrete @ self.state + inputs @ drive
            if driving:
                self.state[1] = self._preset_at(t1)
                if self.starting and t1 >= self.ramp[0] + self.ramp[1]:
                    self.starting = False

            # the pump cannot drive vctrl past its supply, nor the regulator its rail past the top
            vctrl, _, rail = self.state.tolist()
            if vctrl > p.vdd:
                self.state[0] = p.vdd
            if rail > top:
                self.state[2] = top

        # a pulse still open at the end of the cycle counts with its width so far
        self.time_ns = start + PERIOD_NS
        if self.up_since is not None or self.dn_since is not None:
            width = self._pulse_width(self.time_ns)
            widest = width if abs(width) > abs(widest) else widest
        out.pfd_pulse_ns = widest
        out.vctrl_v = float(self.state[0])
        out.rail_v = float(self.state[2])
        out.ring_hz = p.ring_frequency(controls.band, self.state[2]) * self.slow if controls.en else 0.0
        return out
