#==============================================================================
# conftest.py  Shared helpers for the measurement tests
#==============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def staircase(period, first, values, offset, points=40):
    """Time and value columns of a wave that holds values[n] over cycle n,
    switching at first + n * period + offset."""
    times, waves = [0.0], [values[0]]
    for n, value in enumerate(values):
        edge = first + n * period + offset
        times += [edge, edge + 0.2e-9]
        waves += [waves[-1], value]
    times.append(first + len(values) * period + offset)
    waves.append(values[-1])
    fine = np.linspace(0, times[-1], points * len(values))
    return fine, np.interp(fine, times, waves)


def write_columns(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path
