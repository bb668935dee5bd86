import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from coreclock import spice
from coreclock.waves import WaveformError, crossings, read_table
from model.params import BANDS, CODES, Params

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PARENTS = [ROOT / "circuits" / "divchain.sp"]

RAIL_GRID = [round(0.70 + 0.04 * i, 3) for i in range(7)]
FLATNESS_CODES = [32, 76, 100]
FLATNESS_VOUT = [0.74, 0.78, 0.82, 0.86, 0.90]
PUMP_VOUT = 0.82
CONTROL_TOP_V = 0.90
SELECTS = [(0, 0), (1, 0), (0, 1)]          # sel0, sel1 for low, middle, high
PFD_OFFSETS_NS = [0.0, 0.0] + [round(0.3 + 0.15 * i, 3) for i in range(12)]
STEPS_PER_CYCLE = 50
WORKERS = 2

# The ring guess is scaled by the MOS corner of the header. The extracted ring runs at 0.79
# to 1.03 of its scaled guess at the three corners (band 7 at ff_cold is the slowest), so the
# step carries a 1.2 margin and a level lasts long enough for four edges at 0.7 times the guess.
RING_SPEED = {"ss": 0.8, "ff": 1.4}
STEP_MARGIN = 1.2
SLOWEST = 0.7
LEVEL_EDGES = 4



def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

class MeasureError(RuntimeError):
    pass


# DECKS
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
PLACEHOLDER = re.compile(r"@[A-Z0-9_]+@")


def subckt_ports(*texts):
    """Port lists of every subcircuit in the texts, with continuation lines joined."""
    ports = {}
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            match = SUBCKT.match(line)
            if match:
                tokens = [token for token in match.group(2).split() if "=" not in token]
                ports[match.group(1).lower()] = [token.lower() for token in tokens]
    return ports


def expand(template, ports, values):
    """Fill the @NAME@ fields and put named-port instances (x1 cell a=n1 b=n2) in port order."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise MeasureError(f"deck field {left[0]} has no value")
    text = re.sub(r"\n\+", " ", text)
    lines = []
    for line in text.splitlines():
        code = line.split("$")[0].split()
        if (len(code) > 2 and code[0][0] in "xX" and code[1].lower() in ports
                and all("=" in token for token in code[2:])):
            cell = code[1].lower()
            nets = dict(token.split("=", 1) for token in code[2:])
            missing = [port for port in ports[cell] if port not in nets]
            unknown = [port for port in nets if port not in ports[cell]]
            if missing or unknown:
                raise MeasureError(f"{code[0]}: {cell} has ports {' '.join(ports[cell])}; "
                                   f"missing {missing}, unknown {unknown}")
            line = " ".join([code[0]] + [nets[port] for port in ports[cell]] + [cell])
        lines.append(line)
    return "\n".join(lines) + "\n"


class Bench:
    """Decks of one corner at one supply, each run in its own folder."""

    def __init__(self, header, netlist, workdir, vdd, decks=DECKS):
        self.vdd = vdd
        self.decks = Path(decks)
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        text = Path(header).read_text()
        if not re.search(r"^\.param\s+vdd\s*=", text, re.MULTILINE | re.IGNORECASE):
            raise MeasureError(f"{header} sets no vdd")
        text = re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text,
                      flags=re.MULTILINE | re.IGNORECASE)
        self.header = self.workdir / "header.spice"
        self.header.write_text(text)
        self.ring_speed = ring_speed(text)
        self.netlist = Path(netlist)
        netlist_text = self.netlist.read_text()
        self.ports = subckt_ports(netlist_text, *[path.read_text() for path in PARENTS])

    def run(self, deck, name, **values):
        template = (self.decks / f"{deck}.sp").read_text()
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "DIVCHAIN": PARENTS[0], "ROOT": ROOT,
                  "OUT": f"{name}.dat"}
        fields.update(values)
        text = expand(template, self.ports, fields)
        log = spice.run(text, self.workdir / name, name)
        return log, self.workdir / name / f"{name}.dat"


def ring_speed(header):
    """Ring speed against the typical table, from the MOS corner the header loads."""
    process = re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", header, re.MULTILINE | re.IGNORECASE)
    if not process:
        raise MeasureError("the header loads no cornerMOSlv.lib corner")
    return RING_SPEED.get(process.group(1).lower(), 1.0)


def run_all(jobs, workers=WORKERS):
    """Run (function, args) jobs at most `workers` at a time; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]


# RING
def ring_guess(band, rail):
    """Frequency guess that sizes the steps and levels; the bench checks it afterwards."""
    return max(Params.typical().ring_frequency(band, rail), 100e6)


def ring_plan(band, speed=1.0):
    fastest = ring_guess(band, RAIL_GRID[-1]) * speed * STEP_MARGIN
    step = 1 / (STEPS_PER_CYCLE * fastest)
    levels = []
    time = 0.0
    for index, rail in enumerate(RAIL_GRID):
        settle = 3e-9 if index == 0 else 0.5e-9
        length = settle + LEVEL_EDGES / (SLOWEST * speed * ring_guess(band, rail))
        levels.append((rail, time, time + settle, time + length))
        time += length
    return step, levels


def stairs(levels, ramp=20e-12):
    points = []
    for rail, start, _, end in levels:
        points += [f"{start + (ramp if start > 0 else 0):.4e} {rail}", f"{end:.4e} {rail}"]
    return " ".join(points)


def ring_band(bench, band):
    step, levels = ring_plan(band, bench.ring_speed)
    bits = [(band >> bit) & 1 for bit in range(3)]
    _, data = bench.run("ring", f"ring_b{band}", B0=bits[0], B1=bits[1], B2=bits[2],
                        STAIRS=stairs(levels), STEP=f"{step:.3e}", STOP=f"{levels[-1][3]:.4e}")
    return ring_levels(data, levels, bench.vdd, step, band)


def whole_cycle_mean(time, value, start, end):
    """Mean from start to end, with the ends interpolated, because a short window
    would otherwise lose up to a step at each end."""
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return np.trapezoid(values, points) / (end - start)


def ring_levels(path, levels, vdd, step, band):
    try:
        table = read_table(path, min_rows=100, needed=("clk_v", "rail_v", "ring_a", "half_v"))
        time = table[next(iter(table))]
        edges = crossings(time, table["clk_v"], vdd / 2)
        halves = crossings(time, table["half_v"], vdd / 2)
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    points = []
    for rail, _, settled, end in levels:
        inside = edges[(edges >= settled) & (edges <= end)]
        if inside.size < 4:
            raise MeasureError(f"band {band}: {inside.size} clock edges at rail {rail} V")
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        if frequency * step > 1 / STEPS_PER_CYCLE * 1.001:
            raise MeasureError(f"band {band}: {1 / (frequency * step):.0f} steps a cycle at rail {rail} V")
        rail_mean = whole_cycle_mean(time, table["rail_v"], inside[0], inside[-1])
        current = whole_cycle_mean(time, table["ring_a"], inside[0], inside[-1])
        delays = []
        for edge in halves[(halves > inside[0]) & (halves <= inside[-1])]:
            delays.append(edge - inside[inside < edge][-1])
        if not delays or not 0 < np.median(delays) < 1 / frequency:
            raise MeasureError(f"band {band}: div2 does not follow the clock at rail {rail} V")
        points.append((float(rail_mean), float(frequency), float(current), float(np.median(delays))))
    return points


def onto_grid(points, grid, column, reach=0.012):
    rails = [point[0] for point in points]
    values = [point[column] for point in points]
    result = []
    for rail in grid:
        if not rails[0] - reach <= rail <= rails[-1] + reach:
            raise MeasureError(f"rail {rail} V lies outside the measured {rails[0]:.3f} to {rails[-1]:.3f} V")
        i = min(max(np.searchsorted(rails, rail) - 1, 0), len(rails) - 2)
        share = (rail - rails[i]) / (rails[i + 1] - rails[i])
        result.append(values[i] + share * (values[i + 1] - values[i]))
    return result


# DC: PUMP, PRESETS, VBG
def dc_control(vdd):
    switches = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    lines = [f"alter vout = {PUMP_VOUT}", "set wr_vecnames", "set wr_singlescale"]
    for side, (up, upb, dn, dnb) in switches.items():
        lines += [f"alter vup = {up}", f"alter vupb = {upb}", f"alter vdn = {dn}", f"alter vdnb = {dnb}",
                  f"dc vcode 0 {CODES - 1} 1", "let pump_a = abs(i(vout))", f"wrdata pump_{side}.dat pump_a"]
        for code in FLATNESS_CODES:
            lines += [f"alter vcode = {code}", f"dc vout {FLATNESS_VOUT[0]} {FLATNESS_VOUT[-1]} 0.04",
                      "let pump_a = abs(i(vout))", f"wrdata flat_{side}_{code}.dat pump_a"]
        lines += ["alter vcode = 0", f"alter vout = {PUMP_VOUT}"]
    lines += ["alter vup = 0", f"alter vupb = {vdd}", "alter vdn = 0", f"alter vdnb = {vdd}"]
    for index, (sel0, sel1) in enumerate(SELECTS):
        lines += [f"alter vsel0 = {sel0 * vdd}", f"alter vsel1 = {sel1 * vdd}", "op",
                  "let preset_v = v(c1)", f'echo "preset {index} = $&preset_v"',
                  "let vbg_v = v(vbg)", f'echo "vbg {index} = $&vbg_v"']
    return "\n".join(lines)


def pump_and_presets(bench):
    log, data = bench.run("dc", "dc", CONTROL=dc_control(bench.vdd))
    return read_dc(log, data.parent)


DC_LINE = re.compile(r"^(preset|vbg) (\d) = ([-+0-9.eE]+|nan)\s*$")


def read_column(path, column, rows):
    try:
        table = read_table(path, min_rows=rows, needed=(column,))
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    sweep = table[next(iter(table))]
    if len(sweep) != rows:
        raise MeasureError(f"{path}: {len(sweep)} rows, {rows} expected")
    return sweep, table[column]


def read_dc(log, folder):
    pump = {}
    for side in ("up", "dn"):
        codes, currents = read_column(Path(folder) / f"pump_{side}.dat", "pump_a", CODES)
        if not np.allclose(codes, np.arange(CODES)):
            raise MeasureError(f"pump_{side}.dat does not step through every code")
        for code, current in zip(range(CODES), currents):
            pump[(side, code, PUMP_VOUT)] = float(current)
        for code in FLATNESS_CODES:
            vouts, currents = read_column(Path(folder) / f"flat_{side}_{code}.dat", "pump_a", len(FLATNESS_VOUT))
            for vout, current in zip(vouts, currents):
                pump[(side, code, round(float(vout), 3))] = float(current)
    found = {"preset": {}, "vbg": {}}
    for line in log.splitlines():
        match = DC_LINE.match(line.strip())
        if match:
            value = float(match.group(3))
            if not math.isfinite(value):
                raise MeasureError(f"dc bench printed {line.strip()}")
            found[match.group(1)][int(match.group(2))] = value
    if sorted(found["preset"]) != [0, 1, 2] or sorted(found["vbg"]) != [0, 1, 2]:
        raise MeasureError("dc bench printed no presets or vbg")
    presets = [found["preset"][i] for i in range(3)]
    vbg = [found["vbg"][i] for i in range(3)]
    return pump, presets, vbg


def pump_table(pump, side):
    return [pump[(side, code, PUMP_VOUT)] for code in range(CODES)]


def pump_figures(pump):
    codes = np.arange(CODES)
    up = np.array([pump[("up", code, PUMP_VOUT)] for code in codes])
    dn = np.array([pump[("dn", code, PUMP_VOUT)] for code in codes])
    average = (up + dn) / 2
    used = (codes >= 32) & (codes <= 100)
    line = np.polyfit(codes[used], average[used], 1)
    lsb = line[0]
    inl = np.max(np.abs(average[used] - np.polyval(line, codes[used]))) / lsb
    mismatch = np.max(np.abs(up[used] - dn[used]) / average[used]) * 100
    flatness = 0.0
    for code in FLATNESS_CODES:
        for side in ("up", "dn"):
            centre = pump[(side, code, PUMP_VOUT)]
            window = [pump[(side, code, vout)] for vout in FLATNESS_VOUT if 0.76 <= vout <= 0.88]
            flatness = max(flatness, max(abs(value / centre - 1) for value in window) * 100)
    return {"icp_lsb_ua": lsb * 1e6, "icp_inl_lsb": inl, "icp_mismatch_pct": mismatch,
            "icp_flatness_pct": flatness}


def pump_droop_pct(pump, vout):
    """Largest change of the up or dn current at vout against the middle, over the flatness codes."""
    worst = 0.0
    for code in FLATNESS_CODES:
        for side in ("up", "dn"):
            worst = max(worst, abs(1 - pump[(side, code, vout)] / pump[(side, code, PUMP_VOUT)]) * 100)
    return worst


# FILTER
def filter_values(path):
    try:
        table = read_table(path, min_rows=20, needed=("z_re", "z_im"))
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    frequency = table[next(iter(table))]
    measured = table["z_re"] + 1j * table["z_im"]
    keep = frequency <= 200e6
    return fit_filter(frequency[keep], measured[keep])


def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def fit_filter(frequency, measured):
    """R, C1 and C2 of the series R C1 branch beside C2, fitted on the complex impedance."""
    total = 1 / (2 * np.pi * frequency[0] * abs(measured[0]))
    start = np.log([4e3, 0.95 * total, 0.05 * total])

    def residual(x):
        model = filter_impedance(frequency, *np.exp(x))
        error = np.log(model / measured)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, start, x_scale=1.0)
    r, c1, c2 = np.exp(fit.x)
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.02:
        raise MeasureError(f"filter fit misses the impedance by {worst * 100:.1f}%")
    return float(r), float(c1), float(c2)


# REGULATOR
def regulator_fit(path):
    try:
        table = read_table(path, min_rows=20, needed=("h_re", "h_im"))
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    frequency = table[next(iter(table))]
    response = table["h_re"] + 1j * table["h_im"]
    return fit_regulator(frequency, response)


REGULATOR_ORDERS = [(0, 1), (0, 2), (1, 2), (1, 3), (2, 3), (2, 4), (3, 4), (3, 5)]


def fit_rational(s, response, zeros, poles, passes=15):
    """Sanathanan-Koerner fit of N(s)/D(s) with D(0) = 1; coefficients lowest power first."""
    weight = np.ones(len(s))
    for _ in range(passes):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        vector = response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([vector.real, vector.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    return numerator, denominator


def fit_regulator(frequency, response, reach=4.0, magnitude_db=0.2, phase_deg=1.0):
    """-3 dB bandwidth and the lowest-order stable rational fit of rail over vref up to reach
    times the bandwidth, with s in units of 2 pi times the bandwidth."""
    response = response / response[0]
    magnitude = 20 * np.log10(np.abs(response))
    below = np.nonzero(magnitude < -3)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("regulator response never falls through -3 dB")
    i = below[0]
    share = (-3 - magnitude[i - 1]) / (magnitude[i] - magnitude[i - 1])
    bandwidth = float(frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** share)

    keep = frequency <= reach * bandwidth
    s = 1j * frequency[keep] / bandwidth
    for zeros, poles in REGULATOR_ORDERS:
        if keep.sum() < 2 * (zeros + poles + 1):
            break
        numerator, denominator = fit_rational(s, response[keep], zeros, poles)
        if np.any(np.roots(denominator[::-1]).real >= 0):
            continue
        ratio = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s) / response[keep]
        if (np.max(np.abs(20 * np.log10(np.abs(ratio)))) <= magnitude_db
                and np.max(np.abs(np.angle(ratio, deg=True))) <= phase_deg):
            # the -3 dB point from the fit, between the two grid points around it
            def level(f):
                x = 1j * f / bandwidth
                return 20 * np.log10(abs(np.polyval(numerator[::-1], x) / np.polyval(denominator[::-1], x))) + 3
            lo, hi = frequency[i - 1], frequency[i]
            while level(lo) * level(hi) > 0 and hi / lo < 4:
                lo, hi = lo / 1.1, hi * 1.1
            exact = brentq(level, lo, hi) if level(lo) * level(hi) <= 0 else bandwidth
            scale = exact / bandwidth
            numerator = numerator * scale ** np.arange(len(numerator))
            denominator = denominator * scale ** np.arange(len(denominator))
            return float(exact), [float(c) for c in numerator[::-1]], [float(c) for c in denominator[::-1]]
    raise MeasureError(f"no stable fit of the regulator response within {magnitude_db} dB and {phase_deg} deg")


def noise_at(path, frequency_hz):
    try:
        table = read_table(path, min_rows=10, needed=("noise_v",))
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    frequency = table[next(iter(table))]
    return float(np.exp(np.interp(np.log(frequency_hz), np.log(frequency), np.log(table["noise_v"]))))


def regulator_load(points, rail):
    """Source and resistor of the straight line through the ring current at the rail."""
    rails = [point[0] for point in points]
    currents = [point[2] for point in points]
    i = min(max(np.searchsorted(rails, rail) - 1, 0), len(rails) - 2)
    slope = (currents[i + 1] - currents[i]) / (rails[i + 1] - rails[i])
    current = currents[i] + slope * (rail - rails[i])
    if not (slope > 0 and current > 0):
        raise MeasureError(f"ring current {current} A with slope {slope} S at rail {rail} V")
    return rail - current / slope, 1 / slope, current


def regulator_point(bench, name, points, rail, offset_guess=0.0):
    source, resistor, current = regulator_load(points, rail)
    vref = rail - offset_guess
    log, data = bench.run("regulator", name, VREF=f"{vref:.4f}", VLOAD=f"{source:.5f}",
                          RLOAD=f"{resistor:.3f}", NOISE=f"{name}_noise.dat")
    offset = spice.figure(log, "offset_v")
    bandwidth, numerator, denominator = regulator_fit(data)
    noise_10m = noise_at(data.parent / f"{name}_noise.dat", 10e6)
    noise_1m = noise_at(data.parent / f"{name}_noise.dat", 1e6)
    return {"rail": rail, "current": current, "offset": offset, "bandwidth": bandwidth,
            "num": numerator, "den": denominator, "noise_10m": noise_10m, "noise_1m": noise_1m}


# DETECTOR AND LOCK DETECTOR
PFD_START = 2e-9
PFD_PERIOD = 20e-9


def pfd_edges(offsets):
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = PFD_START + cycle * PFD_PERIOD + offset * 1e-9
        fall = rise + PFD_PERIOD / 2
        points += [f"{rise:.5e} 0", f"{rise + 50e-12:.5e} {{vdd}}", f"{fall:.5e} {{vdd}}", f"{fall + 50e-12:.5e} 0"]
    return " ".join(points)


def detector(bench):
    """Reset pulse of the pfd and, once lockdet is a listed cell, its threshold."""
    lockdet = "lockdet" in bench.ports
    offsets = PFD_OFFSETS_NS if lockdet else PFD_OFFSETS_NS[:2]
    fields = {"LOCKDET": "xlockdet lockdet up=up dn=dn ref=refclk wide=wide vdd=vdd vss=0\n"
                         "cw_wide wide 0 16f        $ 80 um to the sequencer",
              "WIDE": "let wide_v = v(wide)", "WIDEV": "wide_v"}
    if not lockdet:
        fields = {"LOCKDET": "* no lockdet in the cell list", "WIDE": "", "WIDEV": ""}
    stop = PFD_START + len(offsets) * PFD_PERIOD
    _, data = bench.run("pfd", "pfd", START=f"{PFD_START:.3e}", DIVPWL=pfd_edges(offsets),
                        STOP=f"{stop:.4e}", **fields)
    return read_detector(data, bench.vdd, offsets, lockdet)


def pulse_widths(time, value, level, starts, period):
    """Width of the first high pulse that starts in each cycle, or 0 when there is none."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    widths = []
    for start in starts:
        inside = rises[(rises >= start - 0.2 * period) & (rises < start + 0.5 * period)]
        if inside.size == 0:
            widths.append(0.0)
            continue
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise MeasureError(f"pulse at {inside[0]:.3e} s never ends")
        widths.append(float(after[0] - inside[0]))
    return widths


def read_detector(path, vdd, offsets, lockdet):
    needed = ("up_v", "dn_v", "ref_v") + (("wide_v",) if lockdet else ())
    try:
        table = read_table(path, min_rows=100, needed=needed)
        time = table[next(iter(table))]
        starts = crossings(time, table["ref_v"], vdd / 2)
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    if starts.size != len(offsets):
        raise MeasureError(f"{starts.size} reference edges, {len(offsets)} expected")
    up = pulse_widths(time, table["up_v"], vdd / 2, starts, PFD_PERIOD)
    dn = pulse_widths(time, table["dn_v"], vdd / 2, starts, PFD_PERIOD)
    if min(up[:2] + dn[:2]) <= 0:
        raise MeasureError("no reset pulse with coincident edges")
    reset = float(np.mean(up[1:2] + dn[1:2]))
    if not lockdet:
        return {"reset": reset, "up_widths": up, "dn_widths": dn, "flags": None, "lockdet": None}

    # wide, read just before the next reference edge
    sample = [float(np.interp(start + 0.975 * PFD_PERIOD, time, table["wide_v"])) > vdd / 2 for start in starts]
    flagged = [i for i in range(2, len(starts)) if sample[i]]
    if sample[1] or not flagged:
        raise MeasureError(f"lock detector flags {sample}")
    first = flagged[0]
    if flagged != list(range(first, len(starts))) or first == 2:
        raise MeasureError(f"lock detector flags {sample} over widths {up}")
    threshold = (up[first] + up[first - 1]) / 2
    return {"reset": reset, "up_widths": up, "dn_widths": dn, "flags": sample, "lockdet": threshold}


# START-UP: BIAS AND PRESETS
START_AT = 10e-9
START_LENGTH = 2000e-9
MOVE_LENGTH = 600e-9
MOVES = [0, 1, 2, 1]                        # low, middle, high, middle after the start at the middle
BIAS_SETTLED = 1e-2
PRESET_SETTLED = 1e-3


def startup_plan():
    """(preset, start, end) of the start at the middle preset and of each one-tap move."""
    segments = [(1, START_AT, START_AT + START_LENGTH)]
    for preset in MOVES:
        begin = segments[-1][2]
        segments.append((preset, begin, begin + MOVE_LENGTH))
    return segments


def select_pwl(segments, bit, vdd, edge=80e-12):
    points = []
    level = None
    for preset, start, _ in segments:
        value = vdd * SELECTS[preset][bit]
        if level is None:
            points.append(f"0 {value}")
        elif value != level:
            points += [f"{start:.5e} {level}", f"{start + edge:.5e} {value}"]
        level = value
    return " ".join(points)


def startup(bench):
    segments = startup_plan()
    _, data = bench.run("startup", "startup", START=f"{START_AT:.4e}", RISE=f"{START_AT + 80e-12:.5e}",
                        SEL0=select_pwl(segments, 0, bench.vdd), SEL1=select_pwl(segments, 1, bench.vdd),
                        STOP=f"{segments[-1][2]:.4e}")
    return read_startup(data, segments)


def settling_time(time, value, start, end, tolerance):
    """Time from start after which value stays within tolerance of its value at end."""
    inside = (time >= start) & (time <= end)
    points = time[inside]
    values = value[inside]
    final = float(np.interp(end, time, value))
    error = np.abs(values / final - 1) - tolerance
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        raise MeasureError(f"no move to settle between {start:.3e} and {end:.3e} s")
    i = outside[-1]
    if i == len(points) - 1:
        raise MeasureError(f"still outside {tolerance * 100:g}% at {end:.3e} s")
    share = error[i] / (error[i] - error[i + 1])
    return float(points[i] + share * (points[i + 1] - points[i]) - start), final


def read_startup(path, segments):
    try:
        table = read_table(path, min_rows=100, needed=("vbg_v", "c1_v"), stop=segments[-1][2])
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    time = table[next(iter(table))]

    # every time must leave a quarter of its segment, to show that the node had come to rest
    _, start, end = segments[0]
    bias, vbg = settling_time(time, table["vbg_v"], start, end, BIAS_SETTLED)
    if vbg < 0.2 or bias > 0.75 * (end - start):
        raise MeasureError(f"vbg ends at {vbg:.3f} V, settling {bias * 1e9:.0f} ns after en")
    times = []
    finals = []
    for _, start, end in segments:
        settled, final = settling_time(time, table["c1_v"], start, end, PRESET_SETTLED)
        if settled > 0.75 * (end - start):
            raise MeasureError(f"C1 settles {settled * 1e9:.0f} ns after {start * 1e9:.0f} ns, "
                               f"too near the end of its {(end - start) * 1e9:.0f} ns")
        times.append(settled)
        finals.append(final)
    rises = [t for t, before, after in zip(times[1:], finals, finals[1:]) if after > before]
    falls = [t for t, before, after in zip(times[1:], finals, finals[1:]) if after < before]
    if not (rises and falls):
        raise MeasureError(f"C1 moved only one way: {finals}")
    return {"bias": bias, "start": times[0], "rise": max(rises), "fall": max(falls),
            "moves": times[1:], "levels": finals}


# DIVIDERS
def divider(bench, p):
    frequency = 2 * p * 50e6
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    bits = [(p >> bit) & 1 for bit in range(4)]
    _, data = bench.run("dividers", f"dividers_p{p}", P0=bits[0], P1=bits[1], P2=bits[2], P3=bits[3],
                        HIGH=f"{period / 2 - 30e-12:.4e}", PERIOD=f"{period:.4e}", STEP=f"{step:.3e}",
                        STOP=f"{2.3 * 2 * p * period:.4e}")
    return read_dividers(data, bench.vdd, p, period)


def read_dividers(path, vdd, p, period):
    try:
        table = read_table(path, min_rows=100, needed=("clk_v", "half_v", "fb_v"))
        time = table[next(iter(table))]
        clk = crossings(time, table["clk_v"], vdd / 2)
        half = crossings(time, table["half_v"], vdd / 2)
        feedback = crossings(time, table["fb_v"], vdd / 2)
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    if feedback.size < 2:
        raise MeasureError(f"P = {p}: {feedback.size} feedback edges")
    spacing = np.diff(feedback[-2:])[0]
    if abs(spacing / (2 * p * period) - 1) > 0.01:
        raise MeasureError(f"P = {p}: feedback period {spacing:.3e} s, {2 * p * period:.3e} s expected")
    edge = feedback[-1]

    # delays are taken from the last half edge before the feedback edge, and from the clock edge before that
    before = half[half < edge]
    if before.size == 0:
        raise MeasureError(f"P = {p}: no div2 edge before the feedback edge")
    half_edge = before[-1]
    clocks = clk[clk < half_edge]
    if clocks.size == 0:
        raise MeasureError(f"P = {p}: no clock edge before the div2 edge")
    div2 = half_edge - clocks[-1]
    chain = edge - half_edge
    if not (0 < div2 < period and 0 < chain < 2 * period):
        raise MeasureError(f"P = {p}: delays {div2:.3e} and {chain:.3e} s are outside one input period")
    return float(div2), float(chain)


# WHOLE CORNER
def measure(header, netlist, workdir, corner, vdd, workers=WORKERS):
    """Every block at one corner and supply, as Params."""
    bench = Bench(header, netlist, workdir, vdd)
    jobs = [(ring_band, (bench, band)) for band in reversed(range(BANDS))]
    jobs += [(pump_and_presets, (bench,)), (bench.run, ("lpf", "lpf")),
             (detector, (bench,)), (divider, (bench, 10)), (startup, (bench,))]
    results = run_all(jobs, workers)
    rings = {band: results[i] for i, band in enumerate(reversed(range(BANDS)))}
    pump, presets, vbg = results[BANDS]
    _, lpf_data = results[BANDS + 1]
    pfd = results[BANDS + 2]
    div_p10 = results[BANDS + 3]
    start = results[BANDS + 4]

    # div2 delay from the ring bench, at the point nearest 1 GHz
    nearest = min((point for band in rings for point in rings[band]), key=lambda point: abs(point[1] - 1e9))
    div2_delay = nearest[3]

    r, c1, c2 = filter_values(lpf_data)
    ring_hz = [onto_grid(rings[band], RAIL_GRID, 1) for band in range(BANDS)]
    ring_a = [onto_grid(rings[band], RAIL_GRID, 2) for band in range(BANDS)]
    params = Params(
        corner=corner, vdd=vdd, rail_v=list(RAIL_GRID), ring_hz=ring_hz, ring_current_a=ring_a,
        icp_up_a=pump_table(pump, "up"), icp_dn_a=pump_table(pump, "dn"),
        r_ohm=r, c1_f=c1, c2_f=c2, reg_bandwidth_hz=1.0, reg_offset_v=0.0, reg_noise_v_rthz=0.0,
        pfd_reset_s=pfd["reset"], div_delay_s=div2_delay + div_p10[1],
        div2_delay_s=div2_delay, vbg_v=vbg[1], presets_v=presets, lockdet_s=pfd["lockdet"],
        bias_start_s=start["bias"], preset_start_s=start["start"],
        preset_rise_s=start["rise"], preset_fall_s=start["fall"])
    details = {"pump": pump, "pump_figures": pump_figures(pump), "pfd": pfd, "vbg": vbg,
               "divchain_delay": div_p10[1], "bench": bench, "rings": rings, "startup": start}
    return params, details


def add_regulator(params, details, lock_points, workers=WORKERS):
    """Regulator response at the heaviest and lightest ring load of the lock points."""
    bench = details["bench"]
    currents = []
    for band, rail in lock_points:
        points = [(r, f, i) for r, f, i in zip(params.rail_v, params.ring_hz[band], params.ring_current_a[band])]
        currents.append((regulator_load(points, rail)[2], band, rail, points))
    currents.sort()
    ends = [currents[-1], currents[0]]
    jobs = [(regulator_point, (bench, f"regulator_{name}", points, rail))
            for name, (_, band, rail, points) in zip(("heavy", "light"), ends)]

    # pass-device headroom at the top of the control range, with the heaviest band's load
    jobs.append((regulator_point, (bench, "regulator_top", ends[0][3], CONTROL_TOP_V)))
    heavy, light, top = run_all(jobs, workers)

    # the slower response of the two is kept, the worse case for peaking
    worst = heavy if heavy["bandwidth"] <= light["bandwidth"] else light
    params.reg_bandwidth_hz = worst["bandwidth"]
    params.reg_num = worst["num"]
    params.reg_den = worst["den"]
    params.reg_offset_v = (heavy["offset"] + light["offset"]) / 2
    params.reg_noise_v_rthz = max(heavy["noise_10m"], light["noise_10m"])
    params.extra["reg_noise_1mhz_v_rthz"] = max(heavy["noise_1m"], light["noise_1m"])
    details["regulator"] = {"heavy": heavy, "light": light, "top": top}
    return params
