import math
import pathlib
import sys

import pytest

from coreclock import spice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

FINGERS = pathlib.Path(__file__).parent / "cases" / "ring_stage_fingers.spice"
SCHEMATIC = "X0 p2 p1 vss vss sg13_lv_nmos w=80u l=0.26u ng=40"
FREQUENCY = 1e6
FRINGE_PER_UM = 2e-16  # sg13g2_moslv_parm.lib: cfrw = 2e-16/ng, times the device width in um
NETS = {"p2": "d", "p1": "g", "vss": "0"}


def finger_lines():
    return [line for line in FINGERS.read_text().splitlines(keepends=True) if line[:1] == "X"]


def with_pre_layout(lines, flag):
    return [" ".join(field if not field.startswith("pre_layout=") else f"pre_layout={flag}"
                     for field in line.split()) + "\n" for line in lines]


def capacitances(lines, folder, name):
    """Drain and gate-to-drain capacitance in fF, device off, drain at 0.6 V, tt."""
    devices = []
    for index, line in enumerate(lines):
        fields = line.split()
        nets = [NETS[net] for net in fields[1:5]]
        devices.append(" ".join([f"x{index}", *nets, *fields[5:]]))
    omega = 2 * math.pi * FREQUENCY
    deck = "\n".join([
        f"device capacitance {name}", spice.kit_header("tt"), *devices,
        "vd d 0 dc 0.6 ac 1", "vg g 0 dc 0",
        ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let cdd = -imag(i(vd)) / {omega:.8g}", f"let cgd = imag(i(vg)) / {omega:.8g}",
        "print cdd", "print cgd", ".endc", ".end", ""])
    log = spice.run(deck, folder, name)
    return spice.figure(log, "cdd") * 1e15, spice.figure(log, "cgd") * 1e15


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devcap")
    fingers = finger_lines()
    merged = [line for line in merge_fingers.merge(fingers) if line[:1] == "X"]
    assert len(fingers) == 40 and len(merged) == 1
    return {
        "schematic": capacitances([SCHEMATIC], folder, "schematic"),
        "merged": capacitances(merged, folder, "merged"),
        "fingers": capacitances(with_pre_layout(fingers, 1), folder, "fingers"),
        "merged_magic": capacitances(with_pre_layout(merged, 0), folder, "merged_magic"),
    }


def test_merged_device_has_the_schematic_capacitance(measured):
    assert measured["merged"][0] == pytest.approx(measured["schematic"][0], rel=0.01)
    assert measured["merged"][1] == pytest.approx(measured["schematic"][1], rel=0.01)


def test_junction_capacitance_is_the_same_for_every_form(measured):
    junction = {name: cdd - cgd for name, (cdd, cgd) in measured.items() if name != "merged_magic"}
    assert junction["merged"] == pytest.approx(junction["schematic"], rel=0.01)
    assert junction["fingers"] == pytest.approx(junction["schematic"], rel=0.01)


def test_per_finger_excess_is_the_kits_fringe_term(measured):
    # one device of 40 fingers carries 2e-16 * 80 / 40 F, forty of one finger 40 * 2e-16 * 2 F
    expected = (40 * FRINGE_PER_UM * 2 - FRINGE_PER_UM * 80 / 40) * 1e15
    excess = measured["fingers"][1] - measured["merged"][1]
    assert excess == pytest.approx(expected, rel=0.03)


def test_pre_layout_zero_drops_the_overlap_allowance(measured):
    # Magic's pre_layout=0 takes several fF of gate-to-drain capacitance that its wiring does not give back
    assert measured["merged"][1] - measured["merged_magic"][1] > 5
