#==============================================================================
# test_int1_step_runs.py  Split and restart of the int1_step runs
#==============================================================================
import sys

import pytest

from conftest import ROOT, load_bench_script

# the script imports its siblings in bench/
sys.path.insert(0, str(ROOT / "bench"))
runs = load_bench_script("int1_step_runs")

RAW = """Title: * history
Date: Fri Dec 25 11:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xint1.ga)\tvoltage
\t2\tv(p1c)\tvoltage
\t3\tv(n.xint1.x86.nsg13_hv_nmos#si)\tvoltage
\t4\ti(vout1)\tcurrent
Values:
 0\t1.0e-06
\t1.25
\t3.3
\t0.5
\t-6.0e-06

 1\t1.2e-06
\t1.125
\t0.0
\t0.25
\t-7.0e-06
"""


def test_raw_gives_the_last_point(tmp_path):
    path = tmp_path / "history.raw"
    path.write_text(RAW)
    end, values = runs.read_raw(path)
    assert end == pytest.approx(1.2e-6)
    assert values["v(xint1.ga)"] == pytest.approx(1.125)
    assert values["i(vout1)"] == pytest.approx(-7.0e-6)


def test_short_raw_fails(tmp_path):
    path = tmp_path / "history.raw"
    path.write_text(RAW.rsplit("\t-7.0e-06", 1)[0])
    with pytest.raises(ValueError):
        runs.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "history.raw"
    path.write_text(RAW.replace("1.125", "1.1x5"))
    with pytest.raises(ValueError):
        runs.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        runs.read_raw(tmp_path / "history.raw")


def test_conditions_only_on_named_nodes(tmp_path):
    path = tmp_path / "history.raw"
    path.write_text(RAW)
    _, values = runs.read_raw(path)
    assert runs.initial_conditions(values) == [".ic v(xint1.ga)=1.125"]


def test_no_nodes_fails():
    with pytest.raises(ValueError):
        runs.initial_conditions({"i(vout1)": 1e-6, "v(p1x)": 0.0})


def test_steady_lines_replace_reset_and_light():
    body = ["vrst  rsts 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)", "rrst  rsts rst_in 50",
            "xpd   vdda iin photodiode i0={ifirst} i1={ilight} t1=1n"]
    steady = runs.steady_body(body)
    assert steady[0] == "vrst  rsts 0 0"
    assert steady[1] == body[1]
    assert "i0={ilight}" in steady[2] and "ifirst" not in steady[2]


def test_deck_without_reset_fails():
    with pytest.raises(ValueError):
        runs.steady_body(["xpd   vdda iin photodiode i0={ifirst} i1={ilight}"])


def test_shift_keeps_every_edge_in_place():
    params = runs.step_params(10e-6, "up", "long")
    moved = runs.shifted(params)
    assert moved["tk"] + runs.SPLIT == pytest.approx(params["tk"], abs=1e-18)
    assert moved["tpat"] + runs.SPLIT == pytest.approx(params["tpat"], abs=1e-18)
    assert moved["tfirst"] + runs.SPLIT == pytest.approx(runs.FIRST, abs=1e-18)
    assert moved["ifirst"] == moved["ilight"] == pytest.approx(22.5e-6)


def test_split_lies_in_phi2_before_the_pattern():
    start = runs.FIRST + (runs.STEP_CYCLE - 2) * runs.PERIOD
    assert start + runs.PHASE + runs.GAP < runs.SPLIT < start + 2 * runs.PHASE + runs.GAP
    assert runs.SPLIT < runs.step_params(10e-6, "down", "normal")["tpat"]


def test_stretches_of_each_run():
    normal, long2, long_run = (runs.step_params(10e-6, "up", variant)
                               for variant in ("normal", "long2", "long"))
    assert (normal["stretch1"], normal["stretch2"]) == (0.0, 0.0)
    assert (long2["stretch1"], long2["stretch2"]) == (0.0, runs.STRETCH)
    assert (long_run["stretch1"], long_run["stretch2"]) == (runs.STRETCH, runs.STRETCH)
    assert runs.step_end("long") - runs.step_end("long2") == pytest.approx(runs.STRETCH)
    assert runs.step_end("normal") == pytest.approx(runs.FIRST + 27 * runs.PERIOD)


def test_light_of_each_state():
    assert runs.step_params(10e-6, "up", "normal")["ifirst"] == pytest.approx(27.2e-6)
    assert runs.step_params(10e-6, "down", "normal")["ifirst"] == pytest.approx(17.8e-6)
