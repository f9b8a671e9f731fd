#==============================================================================
# test_startup.py  Bias error of the start-up cases
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script

startup = load_bench_script("startup")

PERIOD = 48.83e-9
CHECK, END = 2.8e-6, 3.6e-6
VDDA = 3.3
SINK, DROP = 0.3, 0.29


def write_case(folder, name, sink_errors=(0,) * 5, source_errors=(0, 0), end=END):
    """Outputs settle exponentially; at CHECK each is off by its error."""
    time = np.linspace(0, end, 4000)
    tau = 0.1e-6
    shape = np.exp(-(time - CHECK) / tau)
    columns = [np.full_like(time, VDDA)]
    for error in sink_errors:
        columns.append(SINK * (1 + error * shape))
    for error in source_errors:
        columns.append(VDDA - DROP * (1 + error * shape))
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(folder / f"startup_{name}.txt", np.column_stack(data))
    np.savetxt(folder / f"startup_{name}_times.txt", [[CHECK, END]])


def prepare(folder, **errors):
    np.savetxt(folder / "startup_period.txt", [PERIOD])
    for case in startup.CASES:
        write_case(folder, case, **errors.get(case, {}))


def result(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_settled_bias_reads_zero(run_folder, capsys):
    prepare(run_folder)
    assert startup.main() == 0
    assert result(capsys)["startup_error_pct"] == pytest.approx(0, abs=1e-6)


def test_known_sink_error(run_folder, capsys):
    prepare(run_folder, dip={"sink_errors": (0, 0, 0.02, 0, 0)})
    assert startup.main() == 0
    figures = result(capsys)
    # the one-period average about CHECK reads 1% above the error itself
    assert figures["dip_error_pct"] == pytest.approx(2.0, rel=0.02)
    assert figures["startup_error_pct"] == pytest.approx(2.0, rel=0.02)
    assert figures["ramp_error_pct"] == pytest.approx(0, abs=1e-6)


def test_copier_source_is_read_below_vdda(run_folder, capsys):
    prepare(run_folder, pd={"source_errors": (0, -0.04)})
    assert startup.main() == 0
    assert result(capsys)["pd_error_pct"] == pytest.approx(4.0, rel=0.02)


def test_worst_case_in_both_orders(run_folder, capsys):
    for first, second in ((0.01, 0.03), (0.03, 0.01)):
        prepare(run_folder, ramp={"sink_errors": (first, 0, 0, 0, 0)},
                dip={"sink_errors": (0, 0, 0, 0, second)})
        assert startup.main() == 0
        assert result(capsys)["startup_error_pct"] == pytest.approx(3.0, rel=0.02)


def test_bias_off_at_the_end_fails(run_folder):
    prepare(run_folder, ramp={"sink_errors": (-1, 0, 0, 0, 0)})
    path = run_folder / "startup_ramp.txt"
    data = np.loadtxt(path)
    data[:, 3] = 0.0
    np.savetxt(path, data)
    assert startup.main() == 1


def test_truncated_case_fails(run_folder):
    prepare(run_folder)
    write_case(run_folder, "dip", end=3.0e-6)
    np.savetxt(run_folder / "startup_dip_times.txt", [[CHECK, END]])
    assert startup.main() == 1


def test_missing_case_fails(run_folder):
    prepare(run_folder)
    (run_folder / "startup_pd.txt").unlink()
    assert startup.main() == 1
