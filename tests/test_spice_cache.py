"""Known-answer tests of the reuse of ngspice runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coreclock import spice, spice_cache  # noqa: E402

CELLS = """* the cells of bench {bench}
.subckt load a b
r1 a b {value}
.ends load
.subckt stage a b
xload a b load
c1 b 0 1p
.ends stage
.subckt spare a b
r1 a b 5k
.ends spare
"""


def deck(cells, control="tran 10p 3n"):
    return "\n".join(["rc deck", f".include {cells}", "vin in 0 pwl(0 0 1n 1)", "xdut in out stage",
                      ".control", "set num_threads=1", control, "wrdata out.dat v(out)",
                      "meas tran t_half when v(out)=0.5 rise=1", 'echo "t_half = $&t_half"', ".endc", ".end", ""])


def cells_file(folder, bench="one", value="1k", spare="5k"):
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CELLS.format(bench=bench, value=value).replace("5k", spare))
    return path


@pytest.fixture
def counted(monkeypatch, tmp_path):
    """The cache in tmp_path, with the number of simulations that really ran."""
    monkeypatch.setenv("SPICE_CACHE", str(tmp_path / "cache"))
    calls = []
    original = spice.simulate

    def simulate(path):
        calls.append(path)
        return original(path)

    monkeypatch.setattr(spice, "simulate", simulate)
    return calls


def run_in(folder, **cells):
    path = cells_file(folder / "cells", **cells)
    return spice.run(deck(path), folder / "run")


def test_the_same_run_elsewhere_is_copied(counted, tmp_path):
    first = run_in(tmp_path / "a")
    second = run_in(tmp_path / "b", bench="two")
    assert len(counted) == 1
    assert second == first
    assert spice.figure(second, "t_half") > 1e-9
    assert (tmp_path / "b" / "run" / "out.dat").read_text() == (tmp_path / "a" / "run" / "out.dat").read_text()
    assert (tmp_path / "b" / "run" / "run.log").read_text() == first


def test_a_changed_subcircuit_below_the_instance_is_run_again(counted, tmp_path):
    first = run_in(tmp_path / "a")
    second = run_in(tmp_path / "b", value="2k")
    assert len(counted) == 2
    assert spice.figure(second, "t_half") > spice.figure(first, "t_half")


def test_a_subcircuit_the_deck_never_uses_is_left_out(counted, tmp_path):
    run_in(tmp_path / "a")
    run_in(tmp_path / "b", spare="7k")
    assert len(counted) == 1


def test_control_lines_with_variables_count(counted, tmp_path):
    path = cells_file(tmp_path / "cells")
    stops = "set short = 3n\nset long = 4n\n"
    first = spice.run(deck(path, stops + "tran 10p $short"), tmp_path / "a")
    second = spice.run(deck(path, stops + "tran 10p $long"), tmp_path / "b")
    assert len(counted) == 2
    assert spice.figure(first, "t_half") == pytest.approx(spice.figure(second, "t_half"), rel=1e-3)


def test_a_failed_run_is_not_kept(counted, tmp_path):
    path = cells_file(tmp_path / "cells")
    text = deck(path).replace("v(out)=0.5", "v(out)=2")
    for name in ("a", "b"):
        with pytest.raises(spice.SimulationError):
            spice.run(text, tmp_path / name)
    assert len(counted) == 2


def test_without_the_variable_nothing_is_kept(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_CACHE", raising=False)
    run_in(tmp_path / "a")
    assert spice_cache.folder() is None
    assert not (tmp_path / "cache").exists()


def test_kit_files_count_by_time(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    models = kit / "models.lib"
    models.write_text("* models\n")
    text = f"deck\n.lib {models} tt\nr1 a 0 1k\n.end\n"
    first = spice_cache.deck_key(text, tmp_path, "run", kit)
    assert spice_cache.deck_key(text, tmp_path, "run", kit) == first
    models.write_text("* other models\n")
    assert spice_cache.deck_key(text, tmp_path, "run", kit) != first
