#!/usr/bin/env python3
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coreclock import edge_noise, spice  # noqa: E402
from coreclock.worst import worst  # noqa: E402

CORNER = "tt"
VDD = spice.CORNERS[CORNER][1]
THRESHOLD = VDD / 2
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
    source: str         # input waveform for the transient
    loads: tuple
    edge_rate: float    # rate of the edge of interest, Hz
    ratio: int          # division that follows the block
    stop: str
    edges: range        # rising output crossings to compare


BLOCKS = {
    "refbuf": Block(
        "refbuf", "in out vdd 0", "pulse(0 {vdd} 1n 100p 100p 9.9n 20n)",
        ("cl out 0 15f",), 50e6, 1, "70n", range(1, 4)),
    "div2": Block(
        "div2", "in out outb vdd 0", "pulse(0 {vdd} 0.5n 50p 50p 0.45n 1n)",
        ("cl out 0 10f",), 500e6, 10, "12n", range(2, 5)),
}


# NETLIST WALK

def subcircuits(path):
    """Ports and element lines of every .subckt in a file."""
    lines = []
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


# DECKS

def deck(block, title, source, body, control):
    return "\n".join([
        title,
        spice.kit_header(CORNER),
        f".include {ROOT / 'circuits' / (block.cell + '.sp')}",
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        f"vin src 0 {source}",
        "rs src in 50 noisy=0",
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


def transient(block, nodes, workdir):
    waves = workdir / "tran.txt"
    waves.unlink(missing_ok=True)
    vectors = " ".join(f"v({node})" for node in nodes)
    text = deck(block, f"{block.cell} edge slope", block.source, [], [
        f"tran {MAX_STEP} {block.stop} 0 {MAX_STEP}",
        f"wrdata tran.txt {vectors}",
    ])
    spice.run(text, workdir, "tran")
    return edge_noise.read_wrdata(waves)


def frozen_noise(block, bias, workdir):
    """.noise at the output with every net pinned at its value at the crossing.

    Each net is held through a large inductor, which sets the DC operating
    point of the crossing instant and leaves the small-signal circuit open.
    """
    spectrum = workdir / "noise.txt"
    spectrum.unlink(missing_ok=True)
    pins = []
    for number, (node, value) in enumerate(bias.items()):
        if node == "src":
            continue
        pins += [f"vpin{number} pin{number} 0 dc {value:.6f}",
                 f"lpin{number} pin{number} {node} {PIN_HENRY:g}"]

    # KLU breaks .noise in this ngspice, so the sparse solver is named
    text = deck(block, f"{block.cell} frozen edge noise",
                f"dc {bias['src']:.6f} ac 1", [".option sparse", *pins], [
        "op",
        "let frozen = v(out)",
        'echo "frozen out $&frozen"',
        f"noise v(out) vin {SWEEP}",
        "setplot noise2",
        'echo "total onoise $&onoise_total"',
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
    ])
    log = spice.run(text, workdir, "noise")

    frozen = float(_logged(log, "frozen out"))
    if abs(frozen - bias["out"]) > 1e-3:
        raise spice.SimulationError(f"output froze at {frozen} V, not {bias['out']} V")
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

def estimate(block):
    workdir = ROOT / "build" / "edge_noise" / block.cell
    path = ROOT / "circuits" / f"{block.cell}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"no circuit {path}")
    library = subcircuits(path)
    if block.cell not in library:
        raise ValueError(f"{path} holds no .subckt {block.cell}")

    ports = library[block.cell][0]
    if len(block.nets.split()) != len(ports):
        raise ValueError(f"{block.cell} has ports {' '.join(ports)}")
    outer = [net for net in block.nets.split() if net not in ("vdd", "0")]
    nodes = ["src", *outer, *inner_nodes(library, block.cell, "xdut")]

    # Slowest of the settled rising output edges
    waves = transient(block, nodes, workdir)
    time, out = waves["time"], waves["v(out)"]
    crossings = {k: edge_noise.crossing(time, out, THRESHOLD, "rising", k) for k in block.edges}
    periods = np.diff([instant for instant, _ in crossings.values()])
    if np.any(np.abs(periods * block.edge_rate - 1) > 0.01):
        raise ValueError(f"output edges {periods * 1e9} ns apart, "
                         f"not {1e9 / block.edge_rate:g} ns")
    edge, _ = worst({k: abs(crossings[k][1]) for k in crossings}, "min")
    instant, slope = crossings[edge]
    bias = {node: float(np.interp(instant, time, waves[f"v({node})"])) for node in nodes}

    freq, psd = frozen_noise(block, bias, workdir)
    own = edge_noise.edge_timing_noise(freq, psd, slope, block.edge_rate, BAND)
    return slope, own.folded(block.ratio)


def main(names):
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        print(f"error: no block {', '.join(unknown)} (known: {', '.join(BLOCKS)})", file=sys.stderr)
        return 1

    for name in names:
        block = BLOCKS[name]
        try:
            slope, noise = estimate(block)
        except (spice.SimulationError, ValueError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1

        print(f"{name}: estimate from .noise at the bias of the output crossing "
              f"(schematic, {CORNER}, vdd {VDD} V), white part folded by {block.ratio}")
        print(f"{name}_slope_v_per_ns = {slope * 1e-9:.4g}")
        print(f"{name}_timing_noise_white_zs2_per_hz = {noise.white * 1e42:.4g}")
        print(f"{name}_timing_noise_flicker_1mhz_zs2_per_hz = {noise.flicker / OFFSET * 1e42:.4g}")
        print(f"{name}_jitter_est_fs = {noise.jitter(*BAND) * 1e15:.4g}")
        print(f"{name}_phase_noise_1mhz_est_dbc_per_hz = {noise.phase_noise(F_OUT, OFFSET):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or list(BLOCKS)))
