import math
import re
from dataclasses import dataclass
from pathlib import Path

from model.params import REFERENCE_PERIOD_S

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
LOW, MIDDLE, HIGH = 0, 1, 2
SEARCH_CYCLES = 32
GAIN_CYCLES = 64


@dataclass(frozen=True)
class Pick:
    band: int
    icode: int
    cal_fail: bool


def gain_k(path=SEQUENCER):
    """GAIN_K of the sequencer RTL."""
    text = Path(path).read_text()
    match = re.search(r"parameter\s+int\s+GAIN_K\s*=\s*(\d+)", text)
    if not match:
        raise ValueError(f"{path} sets no GAIN_K")
    return int(match.group(1))


def rtl_cycles(name, path=SEQUENCER):
    """A wait of the RTL in reference cycles, from its localparam."""
    text = Path(path).read_text()
    match = re.search(rf"localparam\s+logic\s*\[[^]]*\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
    if not match:
        raise ValueError(f"{path} sets no {name}")
    return int(match.group(1))


def start_cycles(path=SEQUENCER):
    """Reference cycles that the RTL waits from reset release before its first count window."""
    return rtl_cycles("START_CYCLES", path)


def settle_cycles(path=SEQUENCER):
    """Reference cycles that the RTL waits from a preset move to its gain window."""
    return rtl_cycles("SETTLE_CYCLES", path)


# COUNTS
def exact_count(params, band, preset, cycles, slow=1.0):
    """div2 edges in a window of reference cycles, before quantisation."""
    rail = params.presets_v[preset] + params.reg_offset_v
    return params.ring_frequency(band, rail) * slow / 2 * cycles * REFERENCE_PERIOD_S


def window_counts(value):
    """The counts a window can give over every phase of its edges."""
    low = math.floor(value)
    return [low] if value == low else [low, low + 1]


# PUMP CODE
def gain_code(count_low, count_mid, count_high, divide_p, k):
    """round(K N / s), in the integer steps of the RTL's gain_calc."""
    span = count_high - count_low
    bend = count_high - 2 * count_mid + count_low
    offset = 64 * divide_p - count_mid
    excess = span * span + 8 * bend * offset
    radicand = 16 * (excess if excess > 0 else span * span)
    root = math.isqrt(radicand)
    if root == 0:
        return 127
    quotient = (16 * k * divide_p + root // 2) // root
    if quotient > 127:
        return 127
    return max(quotient, 1)


def exact_code(params, band, divide_p, k, slow=1.0):
    """K N / s with unquantised counts, as a real number."""
    low, mid, high = (exact_count(params, band, preset, GAIN_CYCLES, slow) for preset in (LOW, MIDDLE, HIGH))
    span = high - low
    bend = high - 2 * mid + low
    excess = span * span + 8 * bend * (64 * divide_p - mid)
    slope = math.sqrt(excess if excess > 0 else span * span) / 2
    return k * 2 * divide_p / slope


# SEQUENCE OVER EVERY WINDOW PHASE
def picks(params, divide_p, k, slow=1.0):
    """Every (band, icode, cal_fail) that the sequence can end in, over all window phases."""
    target = 32 * divide_p
    found = set()

    def count(band, preset, cycles):
        return window_counts(exact_count(params, band, preset, cycles, slow))

    def gain(band):
        for low in count(band, LOW, GAIN_CYCLES):
            for mid in count(band, MIDDLE, GAIN_CYCLES):
                for high in count(band, HIGH, GAIN_CYCLES):
                    found.add(Pick(band, gain_code(low, mid, high, divide_p, k), False))

    def search(band, mask, slow_count, fast_count):
        for value in count(band, MIDDLE, SEARCH_CYCLES):
            fits = value <= target
            best = band if fits else band & ~mask
            slower = value if fits else slow_count
            faster = fast_count if fits else value
            if mask != 1:
                search(best | (mask >> 1), mask >> 1, slower, faster)
            elif slower is None:
                ends_at_zero(faster)
            elif faster is None:
                for high in count(7, HIGH, SEARCH_CYCLES):
                    if high < target:
                        found.add(Pick(7, 0, True))
                    else:
                        gain(7)
            else:
                gain(best + 1 if faster - target < target - slower else best)

    def ends_at_zero(faster):
        for value in count(0, MIDDLE, SEARCH_CYCLES):
            if value <= target:
                gain(1 if faster - target < target - value else 0)
                continue
            for low in count(0, LOW, SEARCH_CYCLES):
                if low <= target:
                    gain(0)
                else:
                    found.add(Pick(0, 0, True))

    search(4, 4, None, None)
    return sorted(found, key=lambda pick: (pick.band, pick.icode, pick.cal_fail))
