#!/usr/bin/env python3
#==============================================================================
# flow.py  Sequencer through the stock OpenROAD flow
#==============================================================================
"""Runs the kit's stock OpenROAD flow on the sequencer in FOLDER (default
$SIGNOFF_DIR), times the routed block at the slow and the fast corner, and
prints setup_slack_ns, hold_slack_ns and violations."""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/sequencer/base"
LIBRARIES = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# The kit's density rules (global and windowed coverage of Activ, GatPoly and
# every metal) hold for a whole chip after its fill, never for a 110 um
# block, so they are left out of the count. Every other rule counts.
DENSITY_RULES = re.compile(r"AFil\.g/g1|AFil\.g2/g3|GFil\.g|M[1-5]\.j/k|M[1-5]Fil\.h/k|TM[12]\.c/d")

TIMING = """\
read_liberty {library}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -group_path_count 2
"""


class FlowError(RuntimeError):
    pass


def slacks(report):
    """Worst setup and hold slack in one corner's timing report."""
    found = {}
    for line in report.splitlines():
        match = re.match(r"^worst slack (max|min) (\S+)\s*$", line)
        if match:
            if match.group(1) in found:
                raise FlowError(f"two worst {match.group(1)} slacks in the timing report")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"unreadable slack: {line.strip()}")
    if set(found) != {"max", "min"}:
        raise FlowError("the timing report lacks a worst setup or hold slack")
    return found["max"], found["min"]


def derated(constraints):
    """The flow's final SDC must still hold the 5 % derate."""
    for early_late, factor in (("early", 0.95), ("late", 1.05)):
        pattern = rf"^set_timing_derate\s+-{early_late}\s+([0-9.]+)\s*$"
        values = [float(v) for v in re.findall(pattern, constraints, re.MULTILINE)]
        if not values or any(abs(value - factor) > 1e-6 for value in values):
            raise FlowError(f"the final SDC lacks set_timing_derate -{early_late} {factor}")


def worst(corners):
    """Worst setup and hold slack over the corners' (setup, hold) pairs."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def router_violations(report, metrics):
    """Violations that the detailed router left, from its DRC report, which
    must agree with the count in its metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the routing metrics lack {key}")
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if count != int(metrics[key]):
        raise FlowError(f"the router's DRC report lists {count} violations, its metrics {metrics[key]}")
    return count


def drc_violations(database):
    """Items in KLayout's report database, density rules left out."""
    if "<report-database>" not in database or "</report-database>" not in database:
        raise FlowError("the DRC report database is incomplete")
    items = database.split("<items>", 1)
    if len(items) != 2:
        raise FlowError("the DRC report database has no item list")
    rules = re.findall(r"<item>.*?<category>'?([^<']*)'?</category>", items[1], re.DOTALL)
    if len(rules) != items[1].count("<item>"):
        raise FlowError("a DRC item has no rule")
    return sum(1 for rule in rules if not DENSITY_RULES.fullmatch(rule))


def antenna_violations(metrics):
    key = "detailedroute__antenna__violating__nets"
    if key not in metrics:
        raise FlowError(f"the routing metrics lack {key}")
    return int(metrics[key])


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run(command, log, cwd, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... failed, see {log}")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^\[ERROR|^Error:", line)]
    if errors:
        raise FlowError(f"{errors[0].strip()} (see {log})")
    return text


def figures(folder, flow_home, environment):
    """Times the routed block at each corner and counts its violations."""
    results = folder / "results" / DESIGN
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    for needed in ("6_final.odb", "6_final.spef", "6_final.v", "6_final.gds"):
        read(results / needed)
    derated(read(results / "6_final.sdc"))

    found, timed = {}, {}
    for corner, library in LIBRARIES.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(
            library=f"{flow_home}/platforms/ihp-sg13g2/lib/{library}", results=results))
        report = run(["openroad", "-no_init", "-exit", str(script)],
                     folder / f"timing_{corner}.log", folder, environment)
        timed[corner] = slacks(report)
        found[f"{corner}_setup_slack_ns"], found[f"{corner}_hold_slack_ns"] = timed[corner]

    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
    except ValueError as error:
        raise FlowError(f"unreadable routing metrics: {error}")
    found["router_violations"] = router_violations(read(reports / "5_route_drc.rpt"), metrics)
    found["antenna_violations"] = antenna_violations(metrics)
    found["drc_violations"] = drc_violations(read(reports / "6_drc.lyrdb"))
    found["setup_slack_ns"], found["hold_slack_ns"] = worst(timed)
    found["violations"] = (found["router_violations"] + found["antenna_violations"]
                           + found["drc_violations"])
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        print("flow: give a folder or run through signoff", file=sys.stderr)
        return 2
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME does not hold OpenROAD-flow-scripts", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / part, ignore_errors=True)

    # Yosys's abc can hang with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    start = time.monotonic()
    try:
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
             f"WORK_HOME={folder}", "finish", "drc"], folder / "flow.log", folder, environment)
        found = figures(folder, flow_home, environment)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
