import re
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd"}
MIM = {"cap_cmim"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cards(text):
    """Logical lines: continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(paths):
    """Cards of every subcircuit in the files, by name."""
    found = {}
    for path in paths:
        current = None
        for card in cards(Path(path).read_text()):
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                if current in found:
                    raise NetlistError(f"{path}: subcircuit {current} is defined twice")
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None:
                found[current].append(card)
    return found


def _parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def _device_area(card, model):
    """W times L of one kit device in um2."""
    words = card.split()
    values = _parameters(words)
    if "m" in values and spice_number(values["m"]) != 1:
        raise NetlistError(f"multiplier on {words[0]}")
    try:
        width, length = spice_number(values["w"]), spice_number(values["l"])
    except KeyError:
        raise NetlistError(f"{words[0]} ({model}) has no w or l") from None
    if width <= 0 or length <= 0:
        raise NetlistError(f"{words[0]} has a size of zero")
    return width * length * 1e12


def _kit_devices(netlists, cell):
    """(model, card) of every kit device in a cell and the subcircuits below it."""
    found = []

    def walk(name, stack):
        if name in stack:
            raise NetlistError(f"{name} instantiates itself")
        if name not in netlists:
            raise NetlistError(f"no subcircuit {name}")
        for card in netlists[name]:
            words = card.split()
            if words[0][0].lower() != "x":
                continue
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in MOS | RESISTORS | MIM:
                found.append((model, card))
            else:
                walk(model, stack | {name})

    walk(cell, frozenset())
    if not found:
        raise NetlistError(f"{cell} holds no kit device")
    return found


def device_areas(netlists, cell):
    """Summed gate, resistor and MIM area of a cell and every subcircuit below it, in um2."""
    totals = {"mos": 0.0, "resistor": 0.0, "mim": 0.0, "devices": 0}
    for model, card in _kit_devices(netlists, cell):
        kind = "mos" if model in MOS else "resistor" if model in RESISTORS else "mim"
        totals[kind] += _device_area(card, model)
        totals["devices"] += 1
    return totals


def estimate(netlists, cell, device_overhead, per_device_um2, mim_margin_um):
    """Block area in um2: gate and resistor area times an overhead, a fixed area for each
    device, and every MIM plate grown by a margin on each side."""
    area = 0.0
    for model, card in _kit_devices(netlists, cell):
        if model in MIM:
            values = _parameters(card.split())
            width, length = spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6
            area += (width + 2 * mim_margin_um) * (length + 2 * mim_margin_um)
        else:
            area += device_overhead * _device_area(card, model)
        area += per_device_um2
    return area


def instances(netlists, top):
    """Cell of every instance in the top level, in order."""
    if top not in netlists:
        raise NetlistError(f"no subcircuit {top}")
    return [[word for word in card.split()[1:] if "=" not in word][-1]
            for card in netlists[top] if card[0].lower() == "x"]
