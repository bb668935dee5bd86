import argparse
import copy
import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from coreclock import spice  # noqa: E402
from coreclock.edge_noise import edge_timing_noise, read_noise  # noqa: E402
from coreclock.waves import WaveformError, crossings, edge, read_table  # noqa: E402
from model.loop import chain, loop_values  # noqa: E402
from model.measure import MeasureError, cpu_seconds, expand, regulator_load, subckt_ports  # noqa: E402
from model.params import REFERENCE_HZ, Params  # noqa: E402

DECKS = ROOT / "benches" / "noise"
PARENTS = [ROOT / "circuits" / "divchain.sp"]
BOLTZMANN = 1.380649e-23

DIVIDE_N = 20
F_OUT = DIVIDE_N * REFERENCE_HZ
BAND = (10e3, 25e6)
GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 601)
PLOT_GRID = np.logspace(3, math.log10(2e8), 421)
EDGE_SWEEP = "dec 20 1k 1t"
PIN_HENRY = 1e9                       # open above a few Hz, a short at DC
RESONANCE = 100                       # power over the 25 MHz level that marks a resonant frozen circuit
WORKERS = 2

# ring kicks
KICKS = 20
KICK_CYCLES = 2                       # cycles between kicks, one to settle and one to read
SETTLE_CYCLES = 6
KICK_CHARGE = 2e-15                   # C, about half a percent of the node's charge swing
KICK_WIDTH = 10e-12
RING_STEP = 2e-12

RING_LOADS = "\n".join([
    "xls lvlshift p0=p0 p1=p1 out=clk outb=clkb rail=rail en=vdd vdd=vdd vss=0",
    "xdiv div2 in=clk en=vdd out=half outb=halfb vdd=vdd vss=0",
    "cclk clk 0 10f     $ outbuf input and 50 um of wire",
    "cclkb clkb 0 2f    $ 10 um of wire",
    "chalf half 0 10f   $ divchain and prescaler inputs with wire",
    "chalfb halfb 0 2f  $ 10 um of wire"])

SOURCES = ["refbuf", "pfd", "div2", "divchain", "pump", "resistor", "regulator", "ring",
           "lvlshift", "outbuf"]


class NoiseError(MeasureError):
    pass


# LOOP TRANSFERS

def transfers(values, freq):
    """Closed-loop responses to each injection point, at every frequency.

    reference: reference or divider timing to output timing (no unit)
    pump: current into vctrl (A) to output timing (s)
    resistor: current from c1 to vctrl across R (A) to output timing (s)
    rail: rail voltage (V) to output timing (s)
    oscillator: free-running ring timing to output timing (no unit)
    """
    a, charge, out = chain(values)
    size = len(a)
    across = np.zeros(size)
    across[0] = 1 / values.c2_f
    across[1] = -1 / values.c1_f
    rail = np.zeros(size)
    rail[-1] = -values.kvco_hz_per_v / values.divide_n * values.period_s
    inputs = np.column_stack([charge, across, rail])

    result = {name: np.zeros(len(freq), dtype=complex)
              for name in ("reference", "pump", "resistor", "rail", "oscillator")}
    for i, f in enumerate(np.asarray(freq, dtype=float)):
        s = 2j * math.pi * f
        pump, resistor, supply = out @ np.linalg.solve(s * np.eye(size) - a, inputs)
        loop = -pump * values.icp_a / values.period_s * np.exp(-s * values.delay_s)
        result["reference"][i] = loop / (1 + loop)
        result["pump"][i] = pump / (1 + loop)
        result["resistor"][i] = resistor / (1 + loop)
        result["rail"][i] = supply / (1 + loop)
        result["oscillator"][i] = 1 / (1 + loop)
    return result


def jitter(freq, timing_psd, band=BAND):
    """rms of a one-sided timing PSD (s^2/Hz) over band, trapezoidal in log frequency."""
    freq = np.asarray(freq, dtype=float)
    timing_psd = np.asarray(timing_psd, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != timing_psd.shape:
        raise NoiseError("spectrum and frequency grid differ")
    if not (np.all(np.isfinite(timing_psd)) and np.all(timing_psd >= 0)):
        raise NoiseError("timing spectrum is negative or not finite")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not the band")
    # the band's ends are added to the points inside, so a grid without them loses no segment
    inside = (freq > band[0]) & (freq < band[1])
    points = np.concatenate([[band[0]], freq[inside], [band[1]]])
    levels = np.interp(np.log(points), np.log(freq), timing_psd)
    return math.sqrt(np.trapezoid(levels * points, np.log(points)))


def ssb_dbc(timing_psd, f_out=F_OUT):
    """Single-sideband phase noise in dBc/Hz of a one-sided timing PSD."""
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * np.asarray(timing_psd) / 2)


def gate_weights(width_s, edge_s, rate_hz, harmonics):
    """|c_k|^2 of a trapezoidal gate for k = 0 to harmonics, and its mean square.

    The gate is width_s wide at half height with ramps of edge_s, so c_k is
    d sinc(k d) sinc(k rate edge_s) and the mean square of the gate is rate (width_s - edge_s / 3).
    """
    if not width_s > 0 or not 0 <= edge_s <= width_s:
        raise ValueError(f"gate {width_s} s wide with {edge_s} s edges")
    duty = width_s * rate_hz
    k = np.arange(harmonics + 1)
    weights = (duty * np.sinc(k * duty) * np.sinc(k * rate_hz * edge_s)) ** 2
    return weights, rate_hz * (width_s - edge_s / 3)


def gated(freq, psd, grid, width_s, edge_s=0.0, rate_hz=REFERENCE_HZ):
    """Noise on grid of a current that reaches the filter only while the gate is open.

    Gating by a pulse train folds the whole spectrum onto every offset, each shift by k times
    the rate weighted by |c_k|^2. The sum runs over every harmonic that keeps both sidebands of
    grid inside the sweep, and the power that the gate has left is taken at the highest level
    above the last harmonic.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise NoiseError("pump spectrum and its frequencies differ or do not rise")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise NoiseError("pump spectrum is not positive")
    if freq[0] > grid[0] * (1 + 1e-9):
        raise NoiseError(f"pump sweep starts at {freq[0]:g} Hz, above {grid[0]:g} Hz")
    harmonics = int((freq[-1] - grid[-1]) // rate_hz)
    if harmonics < 10:
        raise NoiseError(f"pump sweep to {freq[-1]:g} Hz holds too few harmonics of {rate_hz:g} Hz")
    weights, mean_square = gate_weights(width_s, edge_s, rate_hz, harmonics)

    def level(offset):
        # an offset below the sweep start, near a harmonic above the band, takes the first point
        return np.exp(np.interp(np.log(np.maximum(offset, freq[0])), np.log(freq), np.log(psd)))

    result = weights[0] * level(grid)
    shifts = np.arange(1, harmonics + 1)[:, None] * rate_hz
    for start in range(0, grid.size, 64):
        part = grid[start:start + 64]
        sidebands = level(np.abs(part - shifts)) + level(part + shifts)
        result[start:start + 64] += weights[1:] @ sidebands
    rest = mean_square - weights[0] - 2 * np.sum(weights[1:])
    if rest < -1e-9 * mean_square:
        raise NoiseError("gate harmonics hold more power than the gate")
    top = float(np.max(psd[freq >= harmonics * rate_hz]))
    return result + max(rest, 0.0) * top


def thermal_current_psd(r_ohm, temperature_c):
    """4kT/R, one-sided, A^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / r_ohm


# RING SENSITIVITY

def kick_shifts(quiet, kicked, kicks, settle_edges=1, tolerance=0.25):
    """Timing shift (s, later positive) that each kick leaves on the edges.

    quiet and kicked are the same edges from runs without and with the kicks, so the slow
    settling of the ring's loads drops out of their difference. The shift of kick k is the
    change of that difference across the kick, read on the edges after the first
    settle_edges, where the amplitude is still returning. Returns the shifts and the
    largest spread of the difference over the settled edges between two kicks.
    """
    quiet = np.asarray(quiet, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if quiet.size < 4 or kicks.size == 0:
        raise NoiseError("too few edges or no kicks")
    if kicked.size != quiet.size:
        raise NoiseError(f"{kicked.size} edges with kicks, {quiet.size} without")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    difference = kicked - quiet
    period = float(np.median(np.diff(quiet)))
    if np.max(np.abs(difference)) > 0.25 * period:
        raise NoiseError("the kicks move the edges by more than a quarter period")

    bounds = np.concatenate([[quiet[0] - period], kicks, [quiet[-1] + period]])
    levels, spread = [], 0.0
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = np.flatnonzero((quiet > low) & (quiet < high))
        settled = inside[settle_edges:] if low > bounds[0] else inside
        if settled.size == 0:
            raise NoiseError("every stretch between kicks needs a settled edge")
        levels.append(np.mean(difference[settled]))
        spread = max(spread, float(np.ptp(difference[settled])))
    shifts = np.diff(levels)
    if spread > tolerance * max(np.max(np.abs(shifts)), 1e-15):
        raise NoiseError(f"edge shifts still move by {spread * 1e15:.1f} fs between kicks")
    return shifts, spread


def kick_phases(edges, kicks, period):
    """Phase (0 to 1) of each kick after the last rising edge before it."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for kick in kicks:
        before = edges[edges <= kick]
        if before.size == 0:
            raise NoiseError(f"no edge before the kick at {kick:.3e} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def cycle_mean(phases, values):
    """Mean over one period of values sampled at phases, trapezoidal and periodic."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    x = np.concatenate([phases[order], [phases[order][0] + 1]])
    y = np.concatenate([values[order], [values[order][0]]])
    return float(np.trapezoid(y, x))


@dataclass
class RingNoise:
    white: float    # one-sided rate of timing variance, s^2/s (S_t = white / (2 pi f)^2)
    flicker: float  # s^2, S_t = flicker / (f (2 pi f)^2)

    def density(self, freq):
        w = 2 * math.pi * np.asarray(freq, dtype=float)
        return (self.white + self.flicker / np.asarray(freq, dtype=float)) / w ** 2


def ring_noise(sensitivity, white, flicker, phases, nodes=3):
    """Free-running timing noise from the sensitivity h (s/C) and the noise current
    A + B/f into the node at the same phases, summed over nodes that behave alike.

    White noise reaches the timing through the mean of h^2 A over the cycle. flicker holds
    B for each device on its own row, because every device's flicker is a slow source of its
    own, modulated by that device's bias. Each reaches the timing through the square of the
    mean of h sqrt(B), and the devices add in power.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if white.shape != sensitivity.shape or flicker.shape[1:] != sensitivity.shape:
        raise NoiseError("sensitivity and noise are not given at the same phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("negative noise density at a bias point")
    devices = sum(cycle_mean(phases, sensitivity * np.sqrt(row)) ** 2 for row in flicker)
    return RingNoise(nodes * cycle_mean(phases, sensitivity ** 2 * white), nodes * devices)


def white_and_flicker(freq, psd, carrier_hz, low=(1e3, 1e4)):
    """White level at the carrier and flicker coefficient from the lowest decade."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq[0] > low[0] or freq[-1] < carrier_hz:
        raise NoiseError("noise sweep must reach from 1 kHz to the ring frequency")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("noise spectrum is negative or not finite")
    # a device can be silent at some frequencies, where a logarithm would fail
    if np.all(psd > 0):
        white = float(np.exp(np.interp(math.log(carrier_hz), np.log(freq), np.log(psd))))
    else:
        white = float(np.interp(math.log(carrier_hz), np.log(freq), psd))
    inside = (freq >= low[0]) & (freq <= low[1])
    flicker = float(np.mean((psd[inside] - white) * freq[inside]))
    # Shaping by the frozen node can put the carrier level above the low-frequency floor,
    # so a negative flicker estimate is taken as none.
    return white, max(flicker, 0.0)


# NETLIST WALK

def library(*texts):
    """Ports and element lines of every .subckt in the texts."""
    found, name = {}, None
    for text in texts:
        for raw in re.sub(r"\n\+", " ", text).splitlines():
            line = raw.split("$")[0].strip()
            if not line or line[0] in "*;":
                continue
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                name = tokens[1]
                found[name] = ([t for t in tokens[2:] if "=" not in t and t != "params:"], [])
            elif tokens[0].startswith(".ends"):
                name = None
            elif name and not tokens[0].startswith("."):
                found[name][1].append(tokens)
    return found


def inner_nodes(cells, cell, prefix):
    """Flattened names of the nets inside one instance, as ngspice prints them."""
    if cell not in cells:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    ports, elements = cells[cell]
    nodes = []
    for tokens in elements:
        plain = [token for token in tokens if "=" not in token]
        kind = tokens[0][0]
        if kind == "x":
            nets, model = plain[1:-1], plain[-1]
        elif kind in "crl":
            nets, model = plain[1:3], None
        else:
            raise NoiseError(f"unexpected element {tokens[0]} in {cell}")
        for net in nets:
            name = f"{prefix}.{net}"
            if net not in ports and net != "0" and name not in nodes:
                nodes.append(name)
        if model in cells:
            nodes += [node for node in inner_nodes(cells, model, f"{prefix}.{tokens[0]}") if node not in nodes]
        elif model is not None and not model.startswith(("sg13_", "rppd", "cap_cmim")):
            raise NoiseError(f"{cell}: unknown cell or device {model}")
    return nodes


# DECKS

class Decks:
    """Noise decks of one corner, each run in its own folder."""

    def __init__(self, header, netlist, workdir):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        header_text = self.header.read_text()
        vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header_text, re.MULTILINE | re.IGNORECASE)
        temperature = re.search(r"^\.temp\s+(-?[0-9.]+)", header_text, re.MULTILINE | re.IGNORECASE)
        if vdd is None or temperature is None:
            raise NoiseError(f"{self.header} gives no vdd parameter or no .temp")
        self.vdd = float(vdd.group(1))
        self.temperature_c = float(temperature.group(1))
        texts = [self.netlist.read_text(), *[path.read_text() for path in PARENTS]]
        self.ports = subckt_ports(*texts)
        self.cells = library(*texts)

    def run(self, deck, name, **values):
        template = (DECKS / f"{deck}.sp").read_text()
        fields = {"HEADER": self.header, "NETLIST": self.netlist, "DIVCHAIN": PARENTS[0]}
        fields.update(values)
        text = expand(template, self.ports, fields)
        log = spice.run(text, self.workdir / name, name)
        return log, self.workdir / name

    def below(self, folder):
        """The same decks, run in a subfolder."""
        other = copy.copy(self)
        other.workdir = self.workdir / folder
        other.workdir.mkdir(parents=True, exist_ok=True)
        return other


def logged(log, label):
    found = re.findall(rf"^{label} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"expected one '{label}' line in the log")
    return float(found[0])


# EDGE BLOCKS

@dataclass
class Edge:
    cell: str
    instance: str        # named-port instance line of the block, as xdut
    sources: dict        # input net: waveform, each behind 50 ohm (ac on the first)
    output: str
    loads: str
    edge_rate: float
    stop: float
    edges: range         # rising output crossings to compare
    ratio: int           # division that follows, to the reference or the output
    step: str = "1p"
    source_ohm: float = 50.0
    held: tuple = ()     # inner nets held by a source, a short over the sweep


def edge_blocks(vdd, lock_rail):
    half = f"{lock_rail / 2:.4f}"
    return {
        "refbuf": Edge(
            "refbuf", "xdut refbuf in=in out=out vdd=vdd vss=0",
            {"in": "pulse(0 {vdd} 1n 100p 100p 9.9n 20n)"}, "out",
            "cw_out out 0 16f   $ 80 um to pfd and sequencer\ncl_out out 0 4f    $ pfd ref gate",
            50e6, 50e-9, range(1, 3), 1, "4p"),
        "pfd": Edge(
            "pfd", "xdut pfd ref=ref div=div up=up upb=upb dn=dn dnb=dnb vdd=vdd vss=0",
            {"ref": "pulse(0 {vdd} 1n 100p 100p 9.9n 20n)", "div": "pulse(0 {vdd} 1.1n 60p 60p 9.94n 20n)"},
            "up", "cl_up up 0 4f      $ pump switch drive and lockdet\ncl_dn dn 0 4f",
            50e6, 50e-9, range(1, 3), 1, "4p"),
        "pfd_dn": Edge(
            "pfd", "xdut pfd ref=ref div=div up=up upb=upb dn=dn dnb=dnb vdd=vdd vss=0",
            {"ref": "pulse(0 {vdd} 1n 100p 100p 9.9n 20n)", "div": "pulse(0 {vdd} 1.1n 60p 60p 9.94n 20n)"},
            "dn", "cl_up up 0 4f      $ pump switch drive and lockdet\ncl_dn dn 0 4f",
            50e6, 50e-9, range(1, 3), 1, "4p"),
        "div2": Edge(
            "div2", "xdut div2 in=in en=vdd out=out outb=outb vdd=vdd vss=0",
            {"in": "pulse(0 {vdd} 0.5n 50p 50p 0.45n 1n)"}, "out",
            "cl_out out 0 10f   $ divchain and prescaler inputs with wire\ncl_outb outb 0 2f",
            500e6, 12e-9, range(2, 5), 10),
        "divchain": Edge(
            "divchain", "xdut divchain in=in p0=0 p1=vdd p2=0 p3=vdd out=out vdd=vdd vss=0",
            {"in": "pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)"}, "out",
            "cl_out out 0 8f    $ pfd div input and 40 um of wire",
            50e6, 70e-9, range(1, 3), 1, "4p"),
        # lvlshift sees the ring's near-sinusoidal phases, 120 degrees apart, from about
        # the output resistance of a ring stage. x is held by a source in the noise run,
        # because frozen at the out crossing the weak x/y latch resonated at 562 MHz at
        # ff_cold (doc/failures/lvlshift-frozen-resonance.md).
        "lvlshift": Edge(
            "lvlshift", "xdut lvlshift p0=p0 p1=p1 out=out outb=outb rail=rail en=vdd vdd=vdd vss=0",
            {"p0": f"sin({half} {half} 1g 0 0 0)", "p1": f"sin({half} {half} 1g 0 0 -120)",
             "rail": f"dc {lock_rail:.4f}"}, "out",
            "cl_out out 0 12f   $ div2 and outbuf inputs with wire\ncl_outb outb 0 2f",
            1e9, 50e-9, range(40, 43), 1, "2p", 200.0, ("xdut.x",)),
        "outbuf": Edge(
            "outbuf", "xdut outbuf in=in ref=0 gate=vdd bypass=0 out=out vdd=vdd vss=0",
            {"in": "pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)"}, "out",
            "cl_out out 0 100f  $ the clock spine",
            1e9, 12e-9, range(6, 9), 1),
    }


def edge_lines(block, values=None):
    lines = []
    for net, waveform in block.sources.items():
        first = net == next(iter(block.sources))
        if values is not None:
            waveform = f"dc {values[f'{net}_src']:.6f}" + (" ac 1" if first else "")
        lines += [f"v{net} {net}_src 0 {waveform}",
                  f"r{net} {net}_src {net} {block.source_ohm:g} noisy=0"]
    return "\n".join(lines)


def slowest_edge(time, value, level, edges, edge_rate):
    """(instant, slope) of the rising crossing with the smallest slope among edges,
    which must be one period apart within 1 %."""
    found = [edge(time, value, level, "rising", index) for index in edges]
    periods = np.diff([instant for instant, _ in found])
    if np.any(np.abs(periods * edge_rate - 1) > 0.01):
        raise NoiseError(f"output edges {periods * 1e9} ns apart, not {1e9 / edge_rate:g} ns")
    return min(found, key=lambda pair: abs(pair[1]))


def check_resonance(name, freq, psd, limit=RESONANCE):
    """Refuse a frozen spectrum that peaks above the band's top level.

    A regenerative stage frozen near its trip point can leave the linearised circuit with
    poles close to the imaginary axis. Its spectrum then peaks far above the band and the
    folding turns that peak into timing noise that the running circuit does not have.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    top = float(np.exp(np.interp(math.log(BAND[1]), np.log(freq), np.log(psd))))
    above = freq > BAND[1]
    if np.any(above) and np.max(psd[above]) > limit * top:
        peak = freq[above][np.argmax(psd[above])]
        raise NoiseError(f"{name}: frozen circuit peaks {np.max(psd[above]) / top:.3g} times over its "
                         f"{BAND[1] / 1e6:.0f} MHz level at {peak / 1e6:.0f} MHz, so its edge noise is no estimate")


def edge_noise(decks, name, block):
    nodes = [f"{net}_src" for net in block.sources]
    outer = re.findall(r"=(\S+)", block.instance)
    nodes += [net for net in dict.fromkeys(outer) if net not in ("vdd", "0") and net not in nodes]
    nodes += inner_nodes(decks.cells, block.cell, "xdut")
    vectors = " ".join(f"v({node})" for node in nodes)

    _, folder = decks.run("edge_tran", f"{name}_tran", TITLE=f"{name} edge slope", SOURCES=edge_lines(block),
                          DUT=block.instance, LOADS=block.loads, STEP=block.step, STOP=f"{block.stop:.4e}",
                          VECTORS=vectors)
    try:
        waves = read_table(folder / "tran.dat", min_rows=100, stop=block.stop)
        threshold = decks.vdd / 2
        instant, slope = slowest_edge(waves["time"], waves[f"v({block.output})"], threshold,
                                      block.edges, block.edge_rate)
    except WaveformError as error:
        raise NoiseError(f"{name}: {error}") from None
    bias = {node: float(np.interp(instant, waves["time"], waves[f"v({node})"])) for node in nodes}

    pins = []
    for number, (node, value) in enumerate(bias.items()):
        if node in block.held:
            pins.append(f"vpin{number} {node} 0 dc {value:.6f}")
        elif not node.endswith("_src"):
            pins += [f"vpin{number} pin{number} 0 dc {value:.6f}",
                     f"lpin{number} pin{number} {node} {PIN_HENRY:g}"]
    first = next(iter(block.sources))
    log, folder = decks.run("edge_noise", f"{name}_noise", TITLE=f"{name} frozen edge noise",
                            SOURCES=edge_lines(block, bias), DUT=block.instance, LOADS=block.loads,
                            PINS="\n".join(pins), OUTPUT=block.output, INPUT=f"v{first}", SWEEP=EDGE_SWEEP)
    if abs(logged(log, "frozen_v") - bias[block.output]) > 1e-3:
        raise NoiseError(f"{name}: output froze away from its crossing")
    try:
        freq, psd = read_noise(folder / "noise.dat")
        check_resonance(name, freq, psd)
        own = edge_timing_noise(freq, psd, slope, block.edge_rate, BAND)
    except WaveformError as error:
        raise NoiseError(f"{name}: {error}") from None
    return {"slope": slope, "own": own, "folded": own.folded(block.ratio)}


# PUMP, REGULATOR AND RING DECKS

def code_fields(icode):
    return {f"IC{bit}": (icode >> bit) & 1 for bit in range(7)}


def pump_noise(decks, icode, vctrl):
    """Output current noise of cpump with bias, both switches on, out held at vctrl."""
    _, folder = decks.run("pump", f"pump_{icode}", VOUT=f"{vctrl:.4f}", **code_fields(icode))
    return read_spectrum(folder / "noise.dat")


def regulator_noise(decks, params, band, rail):
    points = list(zip(params.rail_v, params.ring_hz[band], params.ring_current_a[band]))
    source, resistor, _ = regulator_load(points, rail)
    _, folder = decks.run("regulator", "regulator", VREF=f"{rail - params.reg_offset_v:.4f}",
                          VLOAD=f"{source:.5f}", RLOAD=f"{resistor:.3f}")
    return read_spectrum(folder / "noise.dat")


def read_spectrum(path, vector="onoise_spectrum"):
    try:
        return read_noise(path, vector)
    except WaveformError as error:
        raise NoiseError(str(error)) from None


def on_grid(freq, psd, grid):
    freq = np.asarray(freq)
    if freq[0] > grid[0] * (1 + 1e-9) or freq[-1] < grid[-1] * (1 - 1e-9):
        raise NoiseError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))


def ring_edges(decks, name, kicks, stop, rail, band, nodes):
    bits = {f"B{bit}": (band >> bit) & 1 for bit in range(3)}
    points = ["0 0"]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for kick in kicks:
        points += [f"{kick - KICK_WIDTH / 2:.6e} 0", f"{kick:.6e} {peak:.6e}", f"{kick + KICK_WIDTH / 2:.6e} 0"]
    if not kicks:
        points.append(f"{stop:.4e} 0")
    _, folder = decks.run("ring_kicks", f"ring_{name}", RAIL=f"{rail:.4f}", KICKS=" ".join(points),
                          LOADS=RING_LOADS, STEP=f"{RING_STEP:.2e}", STOP=f"{stop:.4e}",
                          VECTORS=" ".join(f"v({node})" for node in nodes), **bits)
    try:
        waves = read_table(folder / "tran.dat", min_rows=1000, stop=stop)
        p0 = waves["v(p0)"]
        late = waves["time"] > stop / 4
        level = (p0[late].max() + p0[late].min()) / 2
        return waves, crossings(waves["time"], p0, level)
    except WaveformError as error:
        raise NoiseError(f"ring: {error}") from None


def ring_sensitivity(decks, band, rail, frequency):
    """Timing shift per charge at KICKS phases of one cycle, and the bias at each phase.

    The kicks are placed in one transient, one every KICK_CYCLES cycles at a later phase
    each time, and that run is compared with the same run without kicks.
    """
    period = 1 / frequency
    stop = float(f"{(SETTLE_CYCLES + (KICKS + 1) * KICK_CYCLES) * period:.4e}")
    nodes = ["p0", "p1", "p2"] + inner_nodes(decks.cells, "ring", "xring")
    quiet, edges = ring_edges(decks, "quiet", [], stop, rail, band, nodes)

    # kicks are placed from the quiet run's own edges, so their phases are exact
    edges = edges[edges > SETTLE_CYCLES * period / 2]
    measured = float(np.median(np.diff(edges)))
    if abs(measured * frequency - 1) > 0.1:
        raise NoiseError(f"ring runs at {1e-6 / measured:.0f} MHz, {frequency / 1e6:.0f} MHz expected")
    first = int(np.searchsorted(edges, SETTLE_CYCLES * period))
    if first + KICKS * KICK_CYCLES >= edges.size:
        raise NoiseError(f"{edges.size} ring edges are too few for {KICKS} kicks")
    phases = (np.arange(KICKS) + 0.5) / KICKS
    kicks = [float(edges[first + k * KICK_CYCLES] + phases[k] * measured) for k in range(KICKS)]

    _, kicked = ring_edges(decks, "kicked", kicks, stop, rail, band, nodes)
    kicked = kicked[kicked > SETTLE_CYCLES * period / 2]
    shifts, spread = kick_shifts(edges, kicked, kicks)
    phases = kick_phases(edges, kicks, measured)

    # the quiet run at each kick instant is the bias of that phase
    time = quiet["time"]
    bias = [{node: float(np.interp(kick, time, quiet[f"v({node})"])) for node in nodes} for kick in kicks]
    return shifts / KICK_CHARGE, phases, bias, 1 / measured, nodes, spread


def device_vectors(log):
    """Names of the per-device totals in a noise1 plot that ngspice displayed.

    With a summary count given, .noise keeps one vector for each device and one for each
    of its generators, whose names extend the device's with an underscore.
    """
    names = set(re.findall(r"^\s*(onoise_\S+?)\s*:\s*voltage-density", log, re.MULTILINE))
    names.discard("onoise_spectrum")
    devices = sorted(name for name in names
                     if not any(name.startswith(other + "_") for other in names if other != name))
    if not devices:
        raise NoiseError("ngspice listed no device noise")
    return devices


def device_spectra(path, devices):
    """Frequency and each device's PSD (A^2/Hz, one row each), checked against the total."""
    try:
        columns = read_table(path, min_rows=2, needed=["frequency", "onoise_spectrum", *devices])
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    freq = columns["frequency"]
    spectra = np.array([columns[name] ** 2 for name in devices])
    total = columns["onoise_spectrum"] ** 2
    if np.any(total <= 0) or np.max(np.abs(spectra.sum(axis=0) / total - 1)) > 0.01:
        raise NoiseError(f"{path}: device spectra do not add up to the total")
    return freq, spectra


def ring_point_noise(decks, band, rail, bias, nodes, carrier):
    """Short-circuit noise current into p0 at every bias point, as the white part of all
    devices together and the flicker part of each device (devices by phases)."""
    pins = []
    for number, node in enumerate(nodes):
        if node in ("p0", "p1", "p2"):
            pins.append(f"vpin_{node} {node} 0 dc {bias[0][node]:.6f}")
        else:
            pins += [f"vpin{number} pin{number} 0 dc {bias[0][node]:.6f}",
                     f"lpin{number} pin{number} {node} {PIN_HENRY:g}"]
    bits = {f"B{bit}": (band >> bit) & 1 for bit in range(3)}

    # device names differ between schematic and extraction, so a short sweep lists them first
    probe = ["noise v(sense) vin dec 1 1k 10k 1", "setplot noise1", "display"]
    log, _ = decks.run("ring_points", "ring_devices", RAIL=f"{rail:.4f}", PINS="\n".join(pins),
                       CONTROL="\n".join(probe), **bits)
    devices = device_vectors(log)

    control = []
    for index, point in enumerate(bias):
        for number, node in enumerate(nodes):
            source = f"vpin_{node}" if node in ("p0", "p1", "p2") else f"vpin{number}"
            control.append(f"alter {source} = {point[node]:.6f}")
        control += ["noise v(sense) vin dec 10 1k 10g 1", "setplot noise1",
                    f"wrdata point{index}.dat onoise_spectrum {' '.join(devices)}", "destroy all"]
    _, folder = decks.run("ring_points", "ring_points", RAIL=f"{rail:.4f}", PINS="\n".join(pins),
                          CONTROL="\n".join(control), **bits)
    white, flicker = [], []
    for index in range(len(bias)):
        freq, spectra = device_spectra(folder / f"point{index}.dat", devices)
        parts = [white_and_flicker(freq, psd, carrier) for psd in spectra]
        white.append(sum(level for level, _ in parts))
        flicker.append([coefficient for _, coefficient in parts])
    return np.array(white), np.array(flicker).T


# BUDGET

def loop_point(params, row):
    """Loop of a lock row carried to 1.0 GHz.

    The row keeps its own code and its gain relative to its own output frequency. The
    sequencer's code is K N / s, and s grows with N times the relative gain, so this is the
    code that the sequencer sets for a 1.0 GHz lock at that relative gain.
    """
    values = loop_values(params, row["n"], row["band"], row["icode"], row["rail"])
    values.kvco_hz_per_v = values.kvco_hz_per_v / (row["n"] * REFERENCE_HZ) * F_OUT
    values.divide_n = DIVIDE_N
    return values


def lock_sites(rows):
    """Band, rail and vctrl of every lock at N = 20, which sets the ring's own noise."""
    sites = {}
    for row in rows:
        if row["n"] == DIVIDE_N:
            sites.setdefault(row["band"], (row["rail"], row["vctrl"]))
    if not sites:
        raise NoiseError(f"no lock point at N = {DIVIDE_N}")
    return sites


def pairs(rows):
    """Every (row, band at N = 20) to evaluate: a row at N = 20 with its own band and
    a row at another N with each band at N = 20."""
    sites = lock_sites(rows)
    found, seen = [], set()
    for row in rows:
        key = (row["n"], row["band"], row["icode"])
        if key in seen:
            continue
        seen.add(key)
        for band in sites:
            if row["n"] != DIVIDE_N or band == row["band"]:
                found.append((row, band))
    return found


def source_spectra(loop, grid, edges, pump, resistor, supply, ring):
    """Output timing spectrum (s^2/Hz) of every source, from the closed-loop responses.

    edges holds each edge block's own and folded timing noise, pump the gated current
    noise into vctrl, resistor the current noise across R, supply the rail noise and ring
    the ring's free-running noise.
    """
    reference = np.abs(loop["reference"]) ** 2
    oscillator = np.abs(loop["oscillator"]) ** 2
    spectra = {name: reference * edges[name]["folded"].density(grid) for name in ("refbuf", "div2", "divchain")}
    spectra["pfd"] = reference * (edges["pfd"]["folded"].density(grid) + edges["pfd_dn"]["folded"].density(grid))
    spectra["pump"] = np.abs(loop["pump"]) ** 2 * pump
    spectra["resistor"] = np.abs(loop["resistor"]) ** 2 * resistor
    spectra["regulator"] = np.abs(loop["rail"]) ** 2 * supply
    spectra["ring"] = oscillator * ring.density(grid)
    # lvlshift drives clk_out and div2, so its noise leaves through both paths
    shifter = edges["lvlshift"]["own"]
    spectra["lvlshift"] = oscillator * shifter.density(grid) + reference * shifter.folded(DIVIDE_N).density(grid)
    spectra["outbuf"] = edges["outbuf"]["own"].density(grid)
    return {name: spectra[name] for name in SOURCES}


def site_noise(decks, params, band, rail, vctrl, codes, pool):
    """Noise of the ring, regulator, lvlshift and pump at one lock band, started on pool."""
    site = decks.below(f"band{band}")
    block = edge_blocks(decks.vdd, rail)["lvlshift"]
    return {
        "ring": pool.submit(ring_sensitivity, site, band, rail, F_OUT),
        "lvlshift": pool.submit(edge_noise, site, "lvlshift", block),
        "regulator": pool.submit(regulator_noise, site, params, band, rail),
        "pump": {code: pool.submit(pump_noise, site, code, vctrl) for code in codes},
    }


def evaluate(params, evaluated, grid, shared, measured, resistor):
    """Jitter (s rms), row, band, loop, spectra and total of every (row, band) pair."""
    results = []
    for row, band in evaluated:
        values = loop_point(params, row)
        found = measured[band]
        edges = dict(shared, lvlshift=found["lvlshift"])
        spectra = source_spectra(transfers(values, grid), grid, edges, found["gated"][row["icode"]],
                                 resistor, found["supply"], found["ring_noise"])
        total = sum(spectra.values())
        results.append((jitter(grid, total), row, band, values, spectra, total))
        print(f"noise point N = {row['n']}, band {row['band']}, code {row['icode']}, "
              f"{values.kvco_hz_per_v / 1e9:.3f} GHz/V at 1.0 GHz, ring band {band}: "
              f"{results[-1][0] * 1e12:.3f} ps rms")
    return results


def budget(params, rows, folder, header, netlist):
    start = cpu_seconds()
    decks = Decks(header, netlist, folder)
    sites = lock_sites(rows)
    evaluated = pairs(rows)
    codes = sorted({row["icode"] for row, _ in evaluated})
    temperature = decks.temperature_c

    # the ring's runs go first, because they take the longest
    blocks = {name: block for name, block in edge_blocks(decks.vdd, 0.0).items() if name != "lvlshift"}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {band: site_noise(decks, params, band, rail, vctrl, codes, pool)
                for band, (rail, vctrl) in sites.items()}
        edge_jobs = {name: pool.submit(edge_noise, decks, name, block) for name, block in blocks.items()}
        shared = {name: job.result() for name, job in edge_jobs.items()}
        measured = {}
        for band, job in jobs.items():
            measured[band] = {"lvlshift": job["lvlshift"].result(), "regulator": job["regulator"].result(),
                              "pump": {code: found.result() for code, found in job["pump"].items()},
                              "ring": job["ring"].result()}

    grid = np.unique(np.concatenate([GRID, PLOT_GRID]))
    # the pump's gate opens and closes no faster than the pfd outputs swing
    edge = min(decks.vdd / abs(shared[name]["slope"]) for name in ("pfd", "pfd_dn"))
    resistor = thermal_current_psd(params.r_ohm, temperature)
    for band, (rail, _) in sites.items():
        found = measured[band]
        sensitivity, phases, bias, carrier, nodes, residual = found["ring"]
        white, flicker = ring_point_noise(decks.below(f"band{band}"), band, rail, bias, nodes, carrier)
        found["ring_noise"] = ring_noise(sensitivity, white, flicker, phases)
        found["supply"] = on_grid(*found["regulator"], grid)
        found["gated"] = {code: gated(*spectrum, grid, params.pfd_reset_s, edge)
                          for code, spectrum in found["pump"].items()}

    results = evaluate(params, evaluated, grid, shared, measured, resistor)
    worst, row, band, values, spectra, total = max(results, key=lambda result: result[0])

    figures = {f"jitter_{name}_ps": jitter(grid, spectra[name]) * 1e12 for name in SOURCES}
    figures["jitter_rms_ps"] = worst * 1e12
    at_1mhz = int(np.argmin(np.abs(np.log(grid / 1e6))))
    figures["phase_noise_1mhz_dbc_per_hz"] = float(ssb_dbc(total[at_1mhz]))
    figures["noise_kvco_ghz_per_v"] = values.kvco_hz_per_v / 1e9
    figures["noise_n"] = row["n"]
    figures["noise_band"] = band
    figures["noise_icode"] = row["icode"]
    figures["noise_points"] = len(results)
    sensitivity, phases, _, _, _, residual = measured[band]["ring"]
    figures["ring_isf_kicks"] = len(phases)
    figures["ring_isf_fit_residual_fs"] = residual * 1e15
    figures["ring_isf_mean_fs_per_fc"] = float(np.mean(sensitivity))
    figures["noise_cpu_time_s"] = cpu_seconds() - start
    write_spectra(Path(folder) / "phase_noise.csv", grid, spectra, total)
    return figures


def write_spectra(path, grid, spectra, total):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *SOURCES, "total"])
        for i, f in enumerate(grid):
            writer.writerow([f"{f:.6e}", *(f"{spectra[name][i]:.6e}" for name in SOURCES), f"{total[i]:.6e}"])


def figures(params, rows):
    """Noise figures for the model bench, from decks run at its corner in its folder."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / "noise"
    print("note: jitter figures are estimates from .noise at frozen bias points and kicked "
          "transients, not from a noisy transient")
    return budget(params, rows, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def main(arguments):
    parser = argparse.ArgumentParser(description="noise budget from a corner's parameters")
    parser.add_argument("--params", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--row", action="append", required=True, metavar="N,BAND,ICODE",
                        help="a lock point of the corner, at least one at N = 20")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    params = Params.from_json(options.params)
    rows = []
    for text in options.row:
        try:
            n, band, icode = (int(field) for field in text.split(","))
        except ValueError:
            parser.error(f"--row {text} is not N,BAND,ICODE")
        rail = params.lock_rail(band, n * REFERENCE_HZ)
        if rail is None:
            print(f"error: band {band} does not reach {n * REFERENCE_HZ / 1e6:.0f} MHz", file=sys.stderr)
            return 1
        rows.append({"n": n, "band": band, "icode": icode, "rail": rail, "vctrl": rail - params.reg_offset_v})
    try:
        found = budget(params, rows, Path(options.out), options.header, options.netlist)
    except (MeasureError, spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
