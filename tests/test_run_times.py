#==============================================================================
# test_run_times.py  Analysis time read from ngspice rusage
#==============================================================================
import pathlib

import pytest

from conftest import ROOT, load_bench_script

run_times = load_bench_script("run_times")

TWO_BLOCKS = (ROOT / "tests" / "cases" / "rusage_two_blocks.log").read_text()


def block(seconds, accepted=1000, rejected=300):
    return (f"Transient iterations = {4 * accepted}\n"
            f"Accepted timepoints = {accepted}\n"
            f"Rejected timepoints = {rejected}\n"
            f"Total analysis time (seconds) = {seconds}\n")


def deck_run(folder, name, text, deck="run"):
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True)
    (run / f"{deck}.sp").write_text("* deck\n")
    (run / f"{deck}.log").write_text(text)
    return run


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in out.splitlines() if " = " in line}


# blocks of one log
def test_blocks_of_a_reset_deck_add_up():
    found = run_times.rusage(TWO_BLOCKS)
    assert found["analysis_s"] == pytest.approx(60.0)
    assert found["accepted"] == 7032
    assert found["rejected"] == 1068
    assert found["iterations"] == 21050
    assert found["factor_s"] == pytest.approx(6.0)


def test_label_of_the_last_time_point_is_not_counted():
    found = run_times.rusage(block(10) + "Transient iterations for the last time point = 99\n")
    assert found["iterations"] == 4000


# totals and the longest run, in both orders
@pytest.mark.parametrize("first, second", [(600, 1500), (1500, 600)])
def test_sum_and_longest(tmp_path, capsys, first, second):
    deck_run(tmp_path, "spec/one/tt", block(first))
    deck_run(tmp_path, "spec/two/tt", block(second))
    assert run_times.main([str(tmp_path)]) == 0
    out = figures(capsys)
    assert out["runs"] == 2
    assert out["analysis_cpu_min"] == pytest.approx(35.0)
    assert out["longest_run_min"] == pytest.approx(25.0)


def test_command_bench_decks_are_found(tmp_path, capsys):
    run = deck_run(tmp_path, "spec/convert/tt", block(120), deck="transistors")
    (run / "model.sp").write_text("* deck\n")
    (run / "model.log").write_text(block(60))
    assert run_times.main([str(tmp_path)]) == 0
    assert figures(capsys)["analysis_cpu_min"] == pytest.approx(3.0)


# budgets
def test_run_over_its_cap_fails(tmp_path, capsys):
    deck_run(tmp_path, "spec/long/ss_cold", block(1260))
    assert run_times.main([str(tmp_path), "--run-minutes", "20"]) == 1
    assert run_times.main([str(tmp_path), "--run-minutes", "22"]) == 0


def test_total_over_its_budget_fails(tmp_path):
    deck_run(tmp_path, "spec/one/tt", block(900))
    deck_run(tmp_path, "spec/two/tt", block(900))
    assert run_times.main([str(tmp_path), "--total-minutes", "29"]) == 1
    assert run_times.main([str(tmp_path), "--total-minutes", "31"]) == 0


# missing or garbled input
def test_log_without_rusage_fails(tmp_path):
    deck_run(tmp_path, "spec/one/tt", block(60))
    deck_run(tmp_path, "spec/two/tt", "Error: no such vector tready\n")
    assert run_times.main([str(tmp_path)]) == 1


def test_garbled_time_fails(tmp_path):
    deck_run(tmp_path, "spec/one/tt", block("1.2.3"))
    assert run_times.main([str(tmp_path)]) == 1


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert run_times.main([str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path / "absent")]) == 1


def test_deck_without_log_fails(tmp_path):
    deck_run(tmp_path, "spec/one/tt", block(60))
    (tmp_path / "spec" / "one" / "tt" / "second.sp").write_text("* deck\n")
    assert run_times.main([str(tmp_path)]) == 1
