#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coreclock import edge_noise, spice  # noqa: E402
from coreclock.waves import WaveformError, edge, read_table  # noqa: E402
from coreclock.worst import worst  # noqa: E402

REFERENCE = 50e6
F_OUT = 1.0e9
OFFSET = 1e6
BAND = (10e3, 25e6)
SWEEP = "dec 20 1k 1t"
PIN_HENRY = 1e9        # open above a few Hz, a short at DC
MAX_STEP = "1p"
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


@dataclass
class Block:
    cell: str
    nets: str           # instance nets in port order
    inputs: dict        # input net: source waveform, each behind 50 ohm
    output: str         # net whose rising edge is judged
    loads: tuple
    edge_rate: float    # rate of the edge of interest, Hz
    stop: str
    edges: range        # rising output crossings to compare
    includes: tuple = ()


# At N = 20 the ring runs at 1 GHz, div2 at 500 MHz and divchain divides by 10 into the pfd.
BLOCKS = {
    "refbuf": Block(
        "refbuf", "in out vdd 0", {"in": "pulse(0 {vdd} 1n 100p 100p 9.9n 20n)"}, "out",
        ("cl out 0 15f",), 50e6, "70n", range(1, 4)),
    "pfd": Block(
        "pfd", "ref div up upb dn dnb vdd 0",
        {"ref": "pulse(0 {vdd} 1n 100p 100p 9.9n 20n)", "div": "pulse(0 {vdd} 1.1n 60p 60p 9.94n 20n)"},
        "up", ("cl_up up 0 3f", "cl_dn dn 0 3f"), 50e6, "70n", range(1, 4)),
    "div2": Block(
        "div2", "in vdd out outb vdd 0", {"in": "pulse(0 {vdd} 0.5n 50p 50p 0.45n 1n)"}, "out",
        ("cl out 0 10f",), 500e6, "12n", range(2, 5)),
    "divchain": Block(
        "divchain", "in 0 vdd 0 vdd out vdd 0", {"in": "pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)"}, "out",
        ("cl out 0 5f",), 50e6, "110n", range(1, 4), ("div23",)),
}


def later_division(edge_rate):
    """Division between a block's edge and the pfd, at the reference rate."""
    ratio = edge_rate / REFERENCE
    if ratio < 1 or abs(ratio - round(ratio)) > 1e-9:
        raise ValueError(f"edges at {edge_rate:g} Hz are not a whole multiple of the reference")
    return int(round(ratio))


# NETLIST WALK

def subcircuits(*paths):
    """Ports and element lines of every .subckt in the files."""
    lines = []
    for path in paths:
        for raw in path.read_text().splitlines():
            line = re.split(r"\s[$;]|^[$;]", raw)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    found, name = {}, None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            name = tokens[1]
            found[name] = (ports, [])
        elif tokens[0] == ".ends":
            name = None
        elif name and not tokens[0].startswith("."):
            found[name][1].append(tokens)
    return found


def element_nets(tokens):
    kind = tokens[0][0]
    plain = [token for token in tokens if "=" not in token]
    if kind == "x":
        return plain[1:-1], plain[-1]
    if kind in "crl":
        return plain[1:3], None
    raise ValueError(f"unexpected element {tokens[0]} in a circuit")


def inner_nodes(library, cell, prefix):
    """Hierarchical names of the nets inside one instance, as ngspice flattens them."""
    ports, elements = library[cell]
    nodes = []
    for tokens in elements:
        nets, model = element_nets(tokens)
        for net in nets:
            name = f"{prefix}.{net}"
            if net not in ports and net != "0" and name not in nodes:
                nodes.append(name)
        if model in library:
            for node in inner_nodes(library, model, f"{prefix}.{tokens[0]}"):
                if node not in nodes:
                    nodes.append(node)
        elif model is not None and model not in DEVICES:
            raise ValueError(f"{cell}: unknown cell or device {model}")
    return nodes


# EDGE AND BIAS

def slowest_edge(time, value, level, edges, edge_rate):
    """(instant, slope) of the rising crossing with the smallest slope among edges.

    The crossings must be one period of edge_rate apart within 1 %, so a block that
    stops dividing or misses an edge fails here.
    """
    found = {index: edge(time, value, level, "rising", index) for index in edges}
    periods = np.diff([instant for instant, _ in found.values()])
    if np.any(np.abs(periods * edge_rate - 1) > 0.01):
        raise WaveformError(f"output edges {periods * 1e9} ns apart, not {1e9 / edge_rate:g} ns")
    index, _ = worst({index: abs(slope) for index, (_, slope) in found.items()}, "min")
    return found[index]


def bias_at(waves, nodes, instant):
    """Voltage of every node at the instant, linearly interpolated."""
    time = waves["time"]
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"instant {instant} s lies outside the run")
    return {node: float(np.interp(instant, time, waves[f"v({node})"])) for node in nodes}


# DECKS

def deck(block, corner, title, sources, body, control):
    includes = [ROOT / "circuits" / f"{cell}.sp" for cell in (*block.includes, block.cell)]
    return "\n".join([
        title,
        spice.kit_header(corner),
        *(f".include {path}" for path in includes),
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        *sources,
        f"xdut {block.nets} {block.cell}",
        *block.loads,
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def input_sources(block, values=None, ac=None):
    """One source and 50 ohm a block input; with values, DC at those levels instead."""
    lines = []
    for net, waveform in block.inputs.items():
        if values is not None:
            waveform = f"dc {values[f'{net}_src']:.6f}" + (" ac 1" if net == ac else "")
        lines += [f"v{net} {net}_src 0 {waveform}", f"r{net} {net}_src {net} 50 noisy=0"]
    return lines


def transient(block, corner, nodes, workdir):
    waves = workdir / "tran.txt"
    waves.unlink(missing_ok=True)
    vectors = " ".join(f"v({node})" for node in nodes)
    text = deck(block, corner, f"{block.cell} edge slope", input_sources(block), [], [
        f"tran {MAX_STEP} {block.stop} 0 {MAX_STEP}",
        f"wrdata tran.txt {vectors}",
    ])
    spice.run(text, workdir, "tran")
    stop = spice_number(block.stop)
    return read_table(waves, min_rows=2, stop=stop)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def frozen_noise(block, corner, bias, workdir):
    """.noise at the output with every net pinned at its value at the crossing.

    Each net is held through a large inductor, which sets the DC operating
    point of the crossing instant and leaves the small-signal circuit open.
    """
    spectrum = workdir / "noise.txt"
    spectrum.unlink(missing_ok=True)
    pins = []
    for number, (node, value) in enumerate(bias.items()):
        if node.endswith("_src"):
            continue
        pins += [f"vpin{number} pin{number} 0 dc {value:.6f}",
                 f"lpin{number} pin{number} {node} {PIN_HENRY:g}"]
    first = next(iter(block.inputs))

    # KLU breaks .noise in this ngspice, so the sparse solver is named
    text = deck(block, corner, f"{block.cell} frozen edge noise", input_sources(block, bias, first),
                [".option sparse", *pins], [
        "op",
        f"let frozen = v({block.output})",
        'echo "frozen out $&frozen"',
        f"noise v({block.output}) v{first} {SWEEP}",
        "setplot noise2",
        'echo "total onoise $&onoise_total"',
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
    ])
    log = spice.run(text, workdir, "noise")

    frozen = float(_logged(log, "frozen out"))
    if abs(frozen - bias[block.output]) > 1e-3:
        raise spice.SimulationError(f"output froze at {frozen} V, not {bias[block.output]} V")
    freq, psd = edge_noise.read_noise(spectrum)
    total = float(_logged(log, "total onoise")) ** 2
    if abs(edge_noise.integrated_power(freq, psd) / total - 1) > 0.05:
        raise spice.SimulationError("spectrum does not add up to onoise_total")
    return freq, psd


def _logged(log, label):
    found = re.findall(rf"^{label} (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"expected one '{label}' line in the log")
    return found[0]


# ONE BLOCK

def estimate(block, corner):
    workdir = ROOT / "build" / "edge_noise" / corner / block.cell
    paths = [ROOT / "circuits" / f"{cell}.sp" for cell in (*block.includes, block.cell)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no circuit {', '.join(missing)}")
    library = subcircuits(*paths)
    if block.cell not in library:
        raise ValueError(f"{paths[-1]} holds no .subckt {block.cell}")

    ports = library[block.cell][0]
    if len(block.nets.split()) != len(ports):
        raise ValueError(f"{block.cell} has ports {' '.join(ports)}")
    outer = [net for net in dict.fromkeys(block.nets.split()) if net not in ("vdd", "0")]
    sources = [f"{net}_src" for net in block.inputs]
    nodes = [*sources, *outer, *inner_nodes(library, block.cell, "xdut")]

    threshold = spice.CORNERS[corner][1] / 2
    waves = transient(block, corner, nodes, workdir)
    instant, slope = slowest_edge(waves["time"], waves[f"v({block.output})"], threshold,
                                  block.edges, block.edge_rate)
    bias = bias_at(waves, nodes, instant)

    freq, psd = frozen_noise(block, corner, bias, workdir)
    own = edge_noise.edge_timing_noise(freq, psd, slope, block.edge_rate, BAND)
    return slope, own.folded(later_division(block.edge_rate))


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="tt")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    options = parser.parse_args(arguments)
    unknown = [name for name in options.blocks if name not in BLOCKS]
    if unknown:
        print(f"error: no block {', '.join(unknown)} (known: {', '.join(BLOCKS)})", file=sys.stderr)
        return 1

    corner = options.corner
    for name in options.blocks:
        block = BLOCKS[name]
        try:
            slope, noise = estimate(block, corner)
        except (spice.SimulationError, ValueError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1

        print(f"# {name}: estimate from .noise at the bias of the output crossing (schematic, {corner}, "
              f"vdd {spice.CORNERS[corner][1]} V), white part folded by {later_division(block.edge_rate)}")
        print(f"{name}_slope_v_per_ns = {slope * 1e-9:.4g}")
        print(f"{name}_timing_noise_white_zs2_per_hz = {noise.white * 1e42:.4g}")
        print(f"{name}_timing_noise_flicker_1mhz_zs2_per_hz = {noise.flicker / OFFSET * 1e42:.4g}")
        print(f"{name}_jitter_est_fs = {noise.jitter(*BAND) * 1e15:.4g}")
        print(f"{name}_phase_noise_1mhz_est_dbc_per_hz = {noise.phase_noise(F_OUT, OFFSET):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
