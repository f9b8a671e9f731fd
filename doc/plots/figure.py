#==============================================================================
# figure.py  Run folders and page set-up of the datasheet's plots
#==============================================================================
"""A plot reads the run folder that `signoff sim ... --out FOLDER` leaves:
FOLDER/spec/BENCH/CORNER/ holds a deck bench's run.log and a command
bench's command.log, beside the files that the bench writes. A run whose
log shows an ngspice failure, or lacks a figure that the bench prints at its
end, is refused, so a plot is never drawn from a run that stopped early."""
import io
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import spice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
WIDTH = 8.0               # inches at 100 dpi, 800 px
DPI = 100


class PlotError(RuntimeError):
    pass


def run_dir(folder, bench, corner):
    path = pathlib.Path(folder) / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path}: no {bench} run at {corner}")
    return path


def corners(folder, bench):
    """The corners of a bench's runs in a folder, tt, ss_cold, ff_hot first."""
    base = pathlib.Path(folder) / "spec" / bench
    found = [path.name for path in base.iterdir() if path.is_dir()] if base.is_dir() else []
    if not found:
        raise PlotError(f"{base}: no {bench} run")
    rank = {name: index for index, name in enumerate(CORNERS)}
    return sorted(found, key=lambda name: (rank.get(name, len(CORNERS)), name))


def checked_figures(log_path, needed):
    """The figures that a run printed, refusing a failed or unfinished run."""
    try:
        text = pathlib.Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{log_path}: {error.strerror}") from None
    bad = [line.strip() for line in text.splitlines() if spice.FAILURES.search(line)]
    if bad:
        raise PlotError(f"{log_path}: the run failed ({bad[0]})")
    printed = spice.figures(text)
    missing = [name for name in needed if name not in printed]
    if missing:
        raise PlotError(f"{log_path}: the run printed no {', '.join(missing)}")
    return printed


def deck_run(folder, bench, corner, needed):
    """Folder and printed figures of a deck bench's run. Every deck prints
    its rusage last, so a log without it did not reach its end."""
    path = run_dir(folder, bench, corner)
    printed = checked_figures(path / "run.log", needed)
    if "Total analysis time" not in (path / "run.log").read_text(errors="replace"):
        raise PlotError(f"{path / 'run.log'}: the deck did not reach its rusage")
    return path, printed


def command_run(folder, bench, corner, needed):
    """Folder and printed figures of a command bench's run."""
    path = run_dir(folder, bench, corner)
    return path, checked_figures(path / "command.log", needed)


def pyplot():
    """matplotlib's pyplot on the Agg back end, imported only to draw."""
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (make plot_deps installs it)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9.5, "axes.grid": True,
                         "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(plt, figure, path, footnote):
    """Writes the figure with its source line along the bottom."""
    figure.text(0.01, 0.008, footnote, fontsize=7, ha="left", va="bottom", color="0.3")
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)

    # a palette of 64 colours keeps a plot of dense lines near a third of its
    # full-colour size without visible change
    from PIL import Image
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = pathlib.Path(path).stat().st_size
    print(f"{path}: {size // 1024} kB")
