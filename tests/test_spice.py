#==============================================================================
# test_spice.py  Deck assembly and log reading of command benches
#==============================================================================
import sys

import numpy as np
import pytest

from conftest import ROOT, load_bench_script

sys.path.insert(0, str(ROOT / "bench"))
spice = load_bench_script("spice")
loop_model = load_bench_script("loop_model")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path


def test_header_and_cells_follow_the_title(corner):
    deck = spice.assemble("* title\nv1 a 0 1\n.end\n", {"iin": 6e-6})
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {corner / 'header.spice'}"
    assert lines[2] == f".include {corner / 'cells.spice'}"
    assert lines[3].endswith("sg13g2_stdcell.spice")
    # the parameter comes after the deck's own lines, so it wins
    assert lines.index("v1 a 0 1") < lines.index(".param iin=6e-06")
    assert lines[-1] == ".end" and deck.count(".end\n") == 1


def test_root_is_expanded(corner):
    deck = spice.assemble('* title\n.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    assert f'"{ROOT}/build/x.vvp"' in deck and "$ROOT" not in deck


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.assemble("* title\n")


def test_printed_figures_are_read():
    log = "Circuit: x\nready_us = 2.39308\npower_mw = 2.16e+00\nnot a figure = x\n"
    assert spice.figures(log) == {"ready_us": 2.39308, "power_mw": 2.16}


@pytest.mark.parametrize("line, fails", [
    ("Error: measure  tready  when(WHEN) : out of interval", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.39e-06", True),
    ("Error: no such vector xint1.ga", True),
    ("Warning: singular matrix:  check node n.xdut.x1", False),
    ("bias_error_pct = 0.0041", False),
])
def test_failure_lines(line, fails):
    assert bool(spice.FAILURES.search(line)) == fails


def test_model_takes_a_numpy_input(tmp_path):
    # an input read back from a file is a numpy float; the model must see its value
    bits = loop_model.kept_outputs(None, np.float64(19e-6), tmp_path)
    assert bits.sum() > 200
