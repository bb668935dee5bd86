import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "fingers.spice"


def exact(number):
    return pytest.approx(number, rel=1e-9, abs=0)


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] in "xX"}


def params(fields):
    return {key: merge_fingers.value(text) for key, text in (field.split("=") for field in fields[6:])
            if key != "l" and key != "pre_layout"}


def test_mirrored_fingers_merge_with_their_areas_swapped():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines(keepends=True)))
    fields = merged["X0"]
    nmos = params(fields)
    assert "X1" not in merged
    assert nmos["w"] == exact(2e-6)
    assert nmos["ng"] == 2
    area = {fields[1]: nmos["ad"], fields[3]: nmos["as"]}
    perimeter = {fields[1]: nmos["pd"], fields[3]: nmos["ps"]}
    assert area == {"y": exact(0.4e-12), "vss": exact(0.6e-12)}
    assert perimeter == {"y": exact(3.6e-6), "vss": exact(5.2e-6)}


def test_fingers_of_unequal_width_stay_apart():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines(keepends=True)))
    assert "X2" in merged and "X3" in merged
    assert params(merged["X2"])["w"] == exact(2e-6)


def test_capacitors_and_subcircuit_lines_pass_through():
    text = "".join(merge_fingers.merge(CASE.read_text().splitlines(keepends=True)))
    assert "C0 y vss 1.5e-15" in text
    assert text.count(".subckt inv") == 1 and ".ends inv" in text


def test_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X9 y a vss vss sg13_lv_nmos w=1u l=0.13u m=2\n"])


def test_merged_devices_keep_the_kits_layout_allowance():
    # Magic writes pre_layout=0 on every finger; the merged device carries pre_layout=1
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines(keepends=True)))
    assert "pre_layout=0" in CASE.read_text()
    for fields in merged.values():
        assert fields[-1] == "pre_layout=1"


def test_a_device_written_without_pre_layout_gets_it():
    merged = merge_fingers.merge(["X9 y a vss vss sg13_lv_nmos w=1u l=0.13u\n"])
    assert merged[0].split()[-1] == "pre_layout=1"
