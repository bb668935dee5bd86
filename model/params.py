import json
import math
from dataclasses import asdict, dataclass, field, fields

REFERENCE_HZ = 50e6
REFERENCE_PERIOD_S = 1 / REFERENCE_HZ
BANDS = 8
CODES = 128

# Pass-device drop at the top of the rail with band 7's load line, from a DC sweep of vref to
# 1.3 V on the model bench's regulator deck (schematic, tt): the rail stopped at 1.080, 1.128
# and 1.183 V for a supply of 1.14, 1.2 and 1.26 V.
REG_DROPOUT_V = 0.07


@dataclass
class Params:
    corner: str
    vdd: float                        # V
    rail_v: list                      # rail grid of the ring tables, V
    ring_hz: list                     # 8 bands over rail_v, ring frequency before div2
    icp_up_a: list                    # 128 codes, in the lock window
    icp_dn_a: list
    r_ohm: float
    c1_f: float
    c2_f: float
    reg_bandwidth_hz: float           # closed-loop regulator pole, ring load
    reg_offset_v: float               # rail minus vref in lock
    reg_noise_v_rthz: float           # rail noise density at 10 MHz
    pfd_reset_s: float
    div_delay_s: float                # div2 input to divchain output
    vbg_v: float
    presets_v: list                   # low, middle, high
    lockdet_s: float                  # narrowest PFD pulse that lockdet flags
    ring_current_a: list = None       # 8 bands over rail_v
    reg_num: list = None              # rail over vref, highest power first, s in units of
    reg_den: list = None              # 2 pi reg_bandwidth_hz; None for a single pole there
    bias_start_s: float = None        # en to vbg within 1%
    preset_start_s: float = None      # en to C1 within 0.1% of the middle preset, from 0 V
    preset_rise_s: float = None       # slowest move one tap up, to within 0.1%
    preset_fall_s: float = None       # slowest move one tap down
    div2_delay_s: float = None
    rail_top_v: float = None          # highest rail the regulator delivers; None for vdd less REG_DROPOUT_V
    extra: dict = field(default_factory=dict)

    # TYPICAL SET
    @classmethod
    def typical(cls):
        rail = [round(0.55 + 0.025 * i, 4) for i in range(17)]
        ring = []
        current = []
        for band in range(BANDS):
            top = 1.908e9 * 1.22 ** (band - 7)
            row = [top * max(v - 0.45, 0.0) ** 1.18 / 0.45 ** 1.18 for v in rail]
            ring.append(row)
            current.append([1.5e-3 * f / 1.0e9 * v / 0.82 for f, v in zip(row, rail)])
        icp = [0.25e-6 * code for code in range(CODES)]

        # start times as the model bench measured them at tt (schematic)
        return cls(
            corner="tt", vdd=1.2, rail_v=rail, ring_hz=ring,
            icp_up_a=list(icp), icp_dn_a=list(icp),
            r_ohm=4.5e3, c1_f=180e-12, c2_f=5.8e-12,
            reg_bandwidth_hz=45.8e6, reg_offset_v=0.005, reg_noise_v_rthz=2.44e-9,
            pfd_reset_s=250e-12, div_delay_s=350e-12, vbg_v=0.36,
            presets_v=[0.75, 0.82, 0.89], lockdet_s=1.0e-9,
            ring_current_a=current, div2_delay_s=60e-12,
            bias_start_s=259e-9, preset_start_s=622e-9, preset_rise_s=126e-9, preset_fall_s=103e-9)

    # FILES
    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown parameters in {path}: {sorted(unknown)}")
        params = cls(**data)
        params.check()
        return params

    def check(self):
        if len(self.ring_hz) != BANDS or any(len(row) != len(self.rail_v) for row in self.ring_hz):
            raise ValueError("ring_hz must hold 8 bands over rail_v")
        if len(self.icp_up_a) != CODES or len(self.icp_dn_a) != CODES:
            raise ValueError("icp_up_a and icp_dn_a must hold 128 codes")
        if len(self.presets_v) != 3:
            raise ValueError("presets_v must hold low, middle and high")
        if any(b <= a for a, b in zip(self.rail_v, self.rail_v[1:])):
            raise ValueError("rail_v must rise")
        for name in ("r_ohm", "c1_f", "c2_f", "reg_bandwidth_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")

    def rail_top(self):
        return self.rail_top_v if self.rail_top_v is not None else self.vdd - REG_DROPOUT_V

    # RING TABLE
    def ring_frequency(self, band, rail):
        """Linear in the table, extended along the end segments and never negative."""
        grid = self.rail_v
        row = self.ring_hz[band]
        if rail <= grid[0]:
            i = 0
        elif rail >= grid[-1]:
            i = len(grid) - 2
        else:
            lo, hi = 0, len(grid) - 1
            while hi - lo > 1:
                mid = (lo + hi) // 2
                if grid[mid] <= rail:
                    lo = mid
                else:
                    hi = mid
            i = lo
        slope = (row[i + 1] - row[i]) / (grid[i + 1] - grid[i])
        return max(row[i] + slope * (rail - grid[i]), 0.0)

    def ring_slope(self, band, rail):
        """Local gain in Hz/V, from the three table points around the rail."""
        grid = self.rail_v
        row = self.ring_hz[band]
        if not grid[0] <= rail <= grid[-1]:
            raise ValueError(f"rail {rail} V is outside the ring table")
        nearest = min(range(len(grid)), key=lambda k: abs(grid[k] - rail))
        i = min(max(nearest, 1), len(grid) - 2)
        x = [grid[i - 1], grid[i], grid[i + 1]]
        y = [row[i - 1], row[i], row[i + 1]]
        # derivative of the parabola through the three points
        a = y[0] / ((x[0] - x[1]) * (x[0] - x[2]))
        b = y[1] / ((x[1] - x[0]) * (x[1] - x[2]))
        c = y[2] / ((x[2] - x[0]) * (x[2] - x[1]))
        return (a * (2 * rail - x[1] - x[2]) + b * (2 * rail - x[0] - x[2])
                + c * (2 * rail - x[0] - x[1]))

    def lock_rail(self, band, frequency_hz):
        """Rail at which the band runs at the frequency, or None off the table."""
        grid = self.rail_v
        row = self.ring_hz[band]
        for i in range(len(grid) - 1):
            if row[i] <= frequency_hz <= row[i + 1] and row[i + 1] > row[i]:
                return grid[i] + (frequency_hz - row[i]) / (row[i + 1] - row[i]) * (grid[i + 1] - grid[i])
        return None
