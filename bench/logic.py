#!/usr/bin/env python3
#==============================================================================
# logic.py  Sequencer bench and reset test in Icarus
#==============================================================================
"""Runs bench/logic_tb.sv around the loop model on the sequencer's RTL and
on the flow's routed netlist, and prints failures and unknown_outputs.

The RTL's asynchronous reset is edge-triggered, as every RTL simulator
sees it, so a pd already high at time 0 leaves its registers unknown; the
RTL run therefore dips pd as the whole-circuit benches do. The kit's
flip-flop models reset on the level, as the silicon does, and their
zero-delay logic carries an unknown on to the outputs where the RTL's
if and & hide it, so the gate-level netlist is the view that shows an
unknown output after reset. It runs both with the dip and with pd high
from time 0."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
BENCH = ROOT / "bench" / "logic_tb.sv"
MODEL = ROOT / "model" / "modulator.sv"
RTL = ROOT / "logic" / "sequencer.sv"
GATES = ROOT / "build" / "flow" / "sequencer.v"

# The kit's cell models carry specify blocks that Icarus cannot read; with
# -gno-specify it skips them and says so once a path.
TOLERATED = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")

RUNS = [("rtl", "rtl", ["+pd_edge"]),
        ("gates", "gates", ["+pd_edge"]),
        ("gates_time0", "gates", [])]


class BenchError(RuntimeError):
    pass


def outcome(log):
    """Checks, failures and unknown outputs of one run's log."""
    summaries = re.findall(r"^summary checks=(\d+) failures=(\d+) unknown_outputs=(\d+)\s*$",
                           log, re.MULTILINE)
    if len(summaries) != 1:
        raise BenchError("the bench printed no summary, or more than one")
    checks, failures, unknown = (int(value) for value in summaries[0])
    passed = len(re.findall(r"^pass \S+\s*$", log, re.MULTILINE))
    failed = re.findall(r"^FAIL (\S+?):", log, re.MULTILINE)
    if checks == 0 or passed + len(failed) != checks or len(failed) != failures:
        raise BenchError(f"the summary ({checks} checks, {failures} failures) does not match "
                         f"the {passed} passed and {len(failed)} failed checks printed")
    named = re.findall(r"^UNKNOWN (\S+) at", log, re.MULTILINE)
    if len(named) != unknown:
        raise BenchError(f"{unknown} unknown outputs counted, {len(named)} named")
    return checks, failed, named


def compile_view(view, folder):
    sources = {"rtl": [RTL], "gates": [GATES, KIT / "sg13g2_udp.v", KIT / "sg13g2_stdcell.v"]}[view]
    for path in [BENCH, MODEL] + sources:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    flags = ["-gno-specify"] if view == "gates" else []
    target = folder / f"logic_{view}.vvp"
    result = subprocess.run(["iverilog", "-g2012", *flags, "-s", "logic_tb", "-o", str(target),
                             str(BENCH), str(MODEL), *map(str, sources)],
                            capture_output=True, text=True)
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if line.strip() and not TOLERATED.search(line)]
    (folder / f"logic_{view}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or any(re.search(r"error|sorry", line, re.IGNORECASE)
                                     for line in messages):
        raise BenchError(f"iverilog failed on the {view} view: "
                         f"{messages[0] if messages else result.returncode}")
    return target


def simulate(name, program, plusargs, folder):
    result = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"logic_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with code {result.returncode} in the {name} run")
    return result.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures, unknown = 0, 0
    try:
        programs = {view: compile_view(view, folder) for view in ("rtl", "gates")}
        for name, view, plusargs in RUNS:
            checks, failed, named = outcome(simulate(name, programs[view], plusargs, folder))
            for check in failed:
                print(f"failed {name} {check}")
            for output in named:
                print(f"unknown {name} {output}")
            print(f"{name}_checks = {checks}")
            failures += len(failed)
            unknown += len(named)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
