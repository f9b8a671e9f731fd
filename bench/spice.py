#!/usr/bin/env python3
#==============================================================================
# spice.py  ngspice runs of a command bench's own decks
#==============================================================================
"""A command bench runs its decks through the corner's header and the
netlist of its cells, both named by signoff in SIGNOFF_HEADER and
SIGNOFF_NETLIST, in the run folder SIGNOFF_DIR. simulate() writes one deck
from a bench deck of bench/ or from text, with those two files included
after its title line, runs ngspice on one thread, and returns the figures
that the deck prints as "name = number".

The netlist holds the listed cells and the kit cells that they use. A bench
subcircuit can use more kit cells (the sequencer's output buffers), so the
kit's standard-cell netlist is included after it; ngspice keeps the first
definition of a subcircuit and ignores the repeats.
"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")

# lines of an ngspice log that void a run; a singular matrix that gmin or
# source stepping then recovers is only a warning, and a failed operating
# point prints an error of its own
FAILURES = re.compile(r"(^Error|\berror\b|Timestep too small|simulation\(s\) aborted|"
                      r"doAnalyses|no such vector|is not defined)",
                      re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def run_folder():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_parameter(name):
    """A corner's value such as SIGNOFF_VDD, as a float."""
    return float(environment(f"SIGNOFF_{name.upper()}"))


def write_spiceinit(folder):
    kit = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {kit / 'osdi' / (model + '.osdi')}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_cells():
    return (pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" /
            "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")


def assemble(text, params=None):
    """The deck text with the header, the cells and the kit cells after its
    title line, $ROOT expanded and params appended as .param lines, which
    take the place of the deck's own values."""
    lines = text.splitlines()
    if not lines:
        raise SimulationError("empty deck")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    head = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {kit_cells()}"]
    tail = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(head + body + tail + [".end", ""])


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def simulate(deck, name, params=None, folder=None):
    """Runs deck (a path, or the text of a deck) as NAME.sp in the run folder
    and returns its printed figures. Raises SimulationError when ngspice
    fails, or its log shows an error."""
    folder = pathlib.Path(folder) if folder else run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(ROOT / deck).read_text() if isinstance(deck, pathlib.Path) else deck
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(assemble(text, params))
    environment_copy = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment_copy)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return figures(text)
