"""Structural rules of the IP netlists in circuits/."""

import re
from pathlib import Path

import pytest

from coreclock import area

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"

PORTS = {
    "refbuf": "in out vdd vss",
    "pfd": "ref div up upb dn dnb vdd vss",
    "lockdet": "up dn ref wide vdd vss",
    "cpump": "up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd vss",
    "bias": "en vbg ibias_cp ibias_reg vdd vss",
    "lpf": "vctrl c1 vss",
    "presets": "c1 vbg sel0 sel1 en vdd vss",
    "regulator": "vref rail en ibias vdd vss",
    "ring": "rail band0 band1 band2 p0 p1 p2 vdd vss",
    "lvlshift": "p0 p1 out outb rail en vdd vss",
    "div2": "in en out outb vdd vss",
    "div23": "in modin p out modout vdd vss",
    "divchain": "in p0 p1 p2 p3 out vdd vss",
    "prescaler": "in en clr q0 q1 q2 q3 tick vdd vss",
    "outbuf": "in ref gate bypass out vdd vss",
    "pll": "ref_in clk_out refclk p0 p1 p2 p3 band0 band1 band2 ic0 ic1 ic2 ic3 ic4 ic5 ic6"
           " hold en psel0 psel1 pen cnt_en cnt_clr q0 q1 q2 q3 tick gate bypass wide vdd vss",
}
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def cards(path):
    """Logical lines of a netlist: continuations joined, comments dropped."""
    return area.cards(path.read_text())


def subcircuits(path):
    found = {}
    current = None
    for card in cards(path):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "cards": []}
        elif keyword == ".ends":
            current = None
        elif current is None:
            raise AssertionError(f"{path.name}: card outside a subcircuit: {card}")
        else:
            found[current]["cards"].append(card)
    return found


FILES = sorted(CIRCUITS.glob("*.sp"))


def test_every_cell_has_its_file():
    missing = [cell for cell in PORTS if not (CIRCUITS / f"{cell}.sp").exists()]
    assert not missing, f"cells without a netlist: {missing}"


@pytest.mark.parametrize("path", FILES, ids=[path.stem for path in FILES])
def test_one_block_a_file_with_its_ports(path):
    found = subcircuits(path)
    assert path.stem in found, f"{path.name} has no subcircuit {path.stem}"
    others = [name for name in found if name != path.stem and not name.startswith(path.stem + "_")]
    assert not others, f"{path.name} holds subcircuits of another block: {others}"
    assert " ".join(found[path.stem]["ports"]) == PORTS[path.stem]


@pytest.mark.parametrize("path", FILES, ids=[path.stem for path in FILES])
def test_only_kit_devices_cells_and_wire_loads(path):
    found = subcircuits(path)
    cells = set(PORTS) | set(found)
    for card in (card for body in found.values() for card in body["cards"]):
        words = card.split()
        kind = words[0][0].lower()
        if kind == "x":
            model = [word for word in words[1:] if "=" not in word][-1]
            assert model in KIT_DEVICES | cells, f"{path.name}: unknown subcircuit in {card}"
            if model in cells:
                assert not any(word.lower().startswith("m=") for word in words), \
                    f"{path.name}: m= on an own subcircuit: {card}"
        elif kind == "c":
            assert len(words) == 4 and words[2] == "vss", f"{path.name}: a wire load goes to vss: {card}"
        else:
            raise AssertionError(f"{path.name}: ideal or behavioural element: {card}")


@pytest.mark.parametrize("path", FILES, ids=[path.stem for path in FILES])
def test_wire_loads_give_their_length(path):
    for raw in path.read_text().splitlines():
        if re.match(r"\s*c\w*\s", raw, re.IGNORECASE):
            assert re.search(r"\d+(\.\d+)?\s*um", raw), f"{path.name}: wire load without a length: {raw}"


def test_checker_refuses_ideal_elements(tmp_path):
    planted = tmp_path / "refbuf.sp"
    planted.write_text(".subckt refbuf in out vdd vss\nbout out vss v=v(in)\n.ends refbuf\n")
    with pytest.raises(AssertionError):
        test_only_kit_devices_cells_and_wire_loads(planted)
