import importlib.util
import math
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("sizing_tables", ROOT / "tools" / "sizing_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


@pytest.fixture(scope="module")
def gmid():
    return tables.read_table(ROOT / "tables" / "gmid.csv", tables.GMID_COLUMNS)


@pytest.fixture(scope="module")
def delay():
    return tables.read_table(ROOT / "tables" / "inverter_delay.csv", tables.DELAY_COLUMNS)


def curves(rows, keys, axis):
    grouped = defaultdict(list)
    for row in rows:
        grouped[tuple(row[key] for key in keys)].append(row)
    return {key: sorted(group, key=lambda row: row[axis]) for key, group in grouped.items()}


# COMMITTED GM/ID TABLE

def test_gmid_covers_every_corner_device_and_length(gmid):
    sweeps = curves(gmid, ("corner", "device", "l_um"), "vgs")
    expected = {(corner, device, length) for corner in tables.CORNERS
                for device in tables.DEVICES for length in tables.LENGTHS}
    assert set(sweeps) == expected
    for key, rows in sweeps.items():
        assert [row["vgs"] for row in rows] == pytest.approx(tables.GATE_VOLTAGES), key


def test_gm_id_falls_in_strong_inversion(gmid):
    for key, rows in curves(gmid, ("corner", "device", "l_um"), "vgs").items():
        strong = [row["gm_id"] for row in rows if row["vgs"] >= 0.6]
        assert all(later < earlier for earlier, later in zip(strong, strong[1:])), key
        assert 0.5 < strong[-1] < 4, key


def test_gm_id_stays_below_the_thermal_limit(gmid):
    for row in gmid:
        temperature = tables.spice.CORNERS[row["corner"]][2] + 273.15
        assert 0 < row["gm_id"] < 1 / (BOLTZMANN_OVER_Q * temperature), row


def test_current_and_speed_are_physical(gmid):
    for key, rows in curves(gmid, ("corner", "device", "l_um"), "vgs").items():
        current = [row["id_w_a_per_um"] for row in rows]
        assert all(later > earlier > 0 for earlier, later in zip(current, current[1:])), key
        assert 1e-5 < current[-1] < 1e-3, key
        assert all(row["ft_hz"] > 0 and row["gds_over_id"] > 0 for row in rows), key
        assert 1e9 < max(row["ft_hz"] for row in rows) < 2e11, key


def test_nmos_carries_more_current_than_pmos(gmid):
    sweeps = curves(gmid, ("corner", "device", "l_um"), "vgs")
    for corner in tables.CORNERS:
        for length in tables.LENGTHS:
            nmos = sweeps[(corner, "sg13_lv_nmos", length)][-1]["id_w_a_per_um"]
            pmos = sweeps[(corner, "sg13_lv_pmos", length)][-1]["id_w_a_per_um"]
            assert nmos > 1.3 * pmos, (corner, length)


# COMMITTED DELAY TABLE

def test_delay_covers_every_corner_length_and_supply(delay):
    sweeps = curves(delay, ("corner", "l_um"), "vdd")
    assert set(sweeps) == {(corner, length) for corner in tables.CORNERS for length in tables.LENGTHS}
    for key, rows in sweeps.items():
        assert [row["vdd"] for row in rows] == pytest.approx(tables.SUPPLIES), key


def test_fo4_is_slower_than_fo1(delay):
    for row in delay:
        assert row["fo4_ps"] > row["fo1_ps"] > 0, row
        assert 2 < row["fo4_ps"] / row["fo1_ps"] < 4.5, row


def test_delay_falls_with_supply(delay):
    for key, rows in curves(delay, ("corner", "l_um"), "vdd").items():
        for column in ("fo1_ps", "fo4_ps"):
            values = [row[column] for row in rows]
            assert all(later < earlier for earlier, later in zip(values, values[1:])), (key, column)


def test_delay_follows_length_and_corner(delay):
    fo4 = {(row["corner"], row["l_um"], row["vdd"]): row["fo4_ps"] for row in delay}
    for supply in tables.SUPPLIES:
        for corner in tables.CORNERS:
            by_length = [fo4[(corner, length, supply)] for length in tables.LENGTHS]
            assert by_length == sorted(by_length), (corner, supply)
        if supply >= 1.14:
            for length in tables.LENGTHS:
                assert fo4[("ss_hot", length, supply)] > fo4[("tt", length, supply)] \
                    > fo4[("ff_cold", length, supply)], (length, supply)


# READER

GOOD_DELAY = "corner,l_um,vdd,fo1_ps,fo4_ps\ntt,0.13,1.2,26.3,77.6\n"


def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_reader_accepts_a_good_table(tmp_path):
    rows = tables.read_table(write(tmp_path, tables.BANNER + "\n" + GOOD_DELAY), tables.DELAY_COLUMNS)
    assert rows == [{"corner": "tt", "l_um": 0.13, "vdd": 1.2, "fo1_ps": 26.3, "fo4_ps": 77.6}]


@pytest.mark.parametrize("text", [
    GOOD_DELAY,
    tables.BANNER + "\ncorner,l_um,vdd,fo1_ps\ntt,0.13,1.2,26.3\n",
    tables.BANNER + "\ncorner,l_um,vdd,fo1_ps,fo4_ps\n",
    tables.BANNER + "\ncorner,l_um,vdd,fo1_ps,fo4_ps\ntt,0.13,1.2,26.3\n",
    tables.BANNER + "\ncorner,l_um,vdd,fo1_ps,fo4_ps\ntt,0.13,1.2,fast,77.6\n",
    tables.BANNER + "\ncorner,l_um,vdd,fo1_ps,fo4_ps\ntt,0.13,1.2,nan,77.6\n",
    "",
], ids=["no banner", "missing column", "no rows", "short row", "text value", "nan", "empty"])
def test_reader_rejects_a_garbled_table(tmp_path, text):
    with pytest.raises(tables.TableError):
        tables.read_table(write(tmp_path, text), tables.DELAY_COLUMNS)


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        tables.read_table(tmp_path / "absent.csv", tables.DELAY_COLUMNS)


# ROW BUILDERS

def sweep_columns(ids=-1e-5):
    columns = {"v-sweep": list(tables.GATE_VOLTAGES)}
    points = len(tables.GATE_VOLTAGES)
    known = {"ids": ids, "gm": 1e-4, "gds": 1e-6, "cgg": 0.5e-15, "cgsol": 0.3e-15, "cgdol": 0.2e-15}
    for device in tables.DEVICES:
        for length in tables.LENGTHS:
            for quantity, value in known.items():
                columns[f"{tables.device_name(device, length)}[{quantity}]"] = [value] * points
    return columns


def test_gmid_rows_known_answer():
    rows = tables.gmid_rows("tt", sweep_columns())
    assert len(rows) == 2 * 3 * 41
    for row in rows:
        assert row["gm_id"] == pytest.approx(10)
        assert row["id_w_a_per_um"] == pytest.approx(1e-5)
        assert row["ft_hz"] == pytest.approx(1e-4 / (2 * math.pi * 1e-15))
        assert row["gds_over_id"] == pytest.approx(0.1)


def test_gmid_rows_reject_missing_vector_and_short_sweep():
    columns = sweep_columns()
    del columns[f"{tables.device_name('sg13_lv_pmos', 0.5)}[cgg]"]
    with pytest.raises(tables.TableError):
        tables.gmid_rows("tt", columns)

    columns = sweep_columns()
    columns["v-sweep"] = columns["v-sweep"][:-1]
    with pytest.raises(tables.TableError):
        tables.gmid_rows("tt", columns)

    with pytest.raises(tables.TableError):
        tables.gmid_rows("tt", sweep_columns(ids=0))


def delay_log(skip=None, failed=None):
    lines = ["Circuit: inverter delay"]
    for supply in tables.SUPPLIES:
        for length in tables.LENGTHS:
            if (supply, length) == skip:
                continue
            fo1_fall = -1 if (supply, length) == failed else 30e-12
            lines.append(f"delay_row {supply:.2f} {length} 20E-12 {fo1_fall} 70E-12 90E-12")
    return "\n".join(lines)


def test_delay_rows_known_answer():
    rows = tables.delay_rows("tt", delay_log())
    assert len(rows) == 36
    for row in rows:
        assert row["fo1_ps"] == pytest.approx(25)
        assert row["fo4_ps"] == pytest.approx(80)


def test_delay_rows_reject_missing_duplicate_and_failed_measures():
    with pytest.raises(tables.TableError):
        tables.delay_rows("tt", delay_log(skip=(0.6, 0.26)))
    with pytest.raises(tables.TableError):
        tables.delay_rows("tt", delay_log() + "\ndelay_row 0.60 0.26 1E-11 1E-11 1E-11 1E-11")
    with pytest.raises(tables.TableError):
        tables.delay_rows("tt", delay_log(failed=(1.2, 0.5)))
    with pytest.raises(tables.TableError):
        tables.delay_rows("tt", "")
