#!/usr/bin/env python3
#==============================================================================
# int1_step_runs.py  ngspice runs of the int1_step bench
#==============================================================================
"""Runs bench/int1_step.sp through the corner's header and netlist
(bench/spice.py), one ngspice process a run, and then measures the runs
with bench/int1_step.py.

A 200 ns run reads the reference current, which sets the DAC's levels and
every light level below. The DAC sinks 22.5 and -2.5 times the reference
over 10 uA for a one and a zero, so a light of 2.25 times the reference
holds the state under ones.

Step runs. Ones hold the state, and the first sampled cycle's excursion of
the light, with the input stage settling after it, sets it near +15 uA
("up") or -15 uA ("down"). A zero in cycle STEP_CYCLE then steps copier a
by 2.5 times the reference, with the latch's timing. Each state runs with
normal phases, with phi2 of that cycle stretched and with both stretched.
The history up to the middle of phi2 two cycles before the step is run
once a state, and every node voltage at its end is written. Each of the
three runs then starts there, from an operating point with those voltages
as .ic, with the sources' times shifted so that the circuit sees the same
stimulus; its times are shifted back when the copy is written.

Leak runs. The light equals the reference, which ones and zeros in turn
cancel. The first sampled cycle sets a state near +15, 0 or -15 uA, and
the pattern then moves it by +-12.5 uA about that level for LEAK_CYCLES
cycles.
"""
import pathlib
import re
import sys

import numpy as np

import int1_step
import spice

DECK = pathlib.Path("bench/int1_step.sp")
PERIOD, PHASE, GAP, FIRST = 48.83e-9, 23.4e-9, 1e-9, 10e-9
STEP_CYCLE = 26
STRETCH = 93.6e-9
LEAK_CYCLES = 68
TIME_STEP = 0.5e-9

# light over the reference
HOLD = 2.25
FIRST_LIGHT = {"up": 2.72, "down": 1.78}
HELD = {"plus": 1.875, "zero": 1.625, "minus": 0.125}
PATTERN_START = {"plus": 3, "zero": 2, "minus": 2}

# history's end, the middle of phi2 two cycles before the step
SPLIT = FIRST + (STEP_CYCLE - 2) * PERIOD + PHASE + GAP + 12e-9

# nodes between two series sources have no diagonal entry, which KLU needs for .ic
SOURCE_NODES = ("p1c", "p1x", "p2c", "p2x")

# after the split the reset is released and the light is steady
STEADY_LINES = {
    "vrst": "vrst  rsts 0 0",
    "xpd":  "xpd   vdda iin photodiode i0={ilight} i1={ilight}",
}


def deck_body():
    """The deck without its closing .end."""
    lines = (spice.ROOT / DECK).read_text().splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return lines


def run(name, body, control, params):
    text = "\n".join(body + [".control"] + control + ["rusage all", ".endc", ".end", ""])
    return spice.simulate(text, name, params)


def reference(body):
    control = ["save i(vref)",
               f"tran {TIME_STEP} 200n",
               "meas tran iref avg i(vref) from=100n to=200n",
               "let light = abs(iref)",
               'echo "light = $&light"']
    printed = run("int1_step_reference", body, control, {})
    if "light" not in printed or not 1e-6 < printed["light"] < 1e-4:
        raise ValueError("the reference run printed no reference current near 10 uA")
    return printed["light"]


def step_params(light, state, variant):
    step_start = FIRST + STEP_CYCLE * PERIOD
    params = {"ilight": HOLD * light, "ifirst": FIRST_LIGHT[state] * light,
              "pat0": 5e-6, "pat1": -5e-6, "tpat": step_start - PERIOD + 5e-9, "ppat": 1,
              "tk": step_start, "stretch1": 0.0, "stretch2": 0.0}
    if variant in ("long2", "long"):
        params["stretch2"] = STRETCH
    if variant == "long":
        params["stretch1"] = STRETCH
    return params


def step_end(variant):
    stretches = {"normal": 0, "long2": 1, "long": 2}[variant]
    return FIRST + (STEP_CYCLE + 1) * PERIOD + stretches * STRETCH


def read_raw(path):
    """Time and each vector's value at the last point of an ASCII raw file."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    # each point is its index followed by one value a vector
    if count < 2 or names[0] != "time" or points < 1 or len(values) != points * (count + 1):
        raise ValueError(f"{path}: expected {points} points of {count} vectors")
    try:
        last = np.array(values[-count:], dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value of the last point is not a number") from None
    if not np.all(np.isfinite(last)):
        raise ValueError(f"{path}: a value is not finite")
    return last[0], dict(zip(names[1:], last[1:]))


def initial_conditions(voltages):
    """.ic lines for the named nodes; devices' internal nodes and branch
    currents are left to the operating point."""
    lines = []
    for name, value in voltages.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match and match.group(1) not in SOURCE_NODES:
            lines.append(f".ic v({match.group(1)})={float(value)!r}")
    if not lines:
        raise ValueError("no node voltages to start from")
    return lines


def steady_body(body):
    """The deck with the released reset and the steady light."""
    result, replaced = [], set()
    for line in body:
        name = line.split()[0].lower() if line.split() else ""
        if name in STEADY_LINES:
            line = STEADY_LINES[name]
            replaced.add(name)
        result.append(line)
    if replaced != set(STEADY_LINES):
        raise ValueError(f"the deck has no {', '.join(sorted(set(STEADY_LINES) - replaced))}")
    return result


def shifted(params):
    """The same stimulus on a time axis that starts at SPLIT."""
    params = dict(params, tfirst=FIRST - SPLIT, tk=params["tk"] - SPLIT,
                  tpat=params["tpat"] - SPLIT)
    params["ifirst"] = params["ilight"]
    return params


def history(body, light, state):
    """Runs the history to SPLIT and returns its node voltages there."""
    name = f"int1_step_{state}_history"
    control = ["save all",
               f"tran {TIME_STEP} {SPLIT!r} {SPLIT - 0.6e-9!r} {TIME_STEP}",
               "set filetype=ascii",
               f"write {name}.raw"]
    run(name, body, control, step_params(light, state, "normal"))
    end, voltages = read_raw(spice.run_folder() / f"{name}.raw")
    if abs(end - SPLIT) > 1e-15:
        raise ValueError(f"{name} ends at {end:.6g} s, not at {SPLIT:.6g} s")
    return voltages


def step_runs(body, light, state):
    steady = steady_body(body) + initial_conditions(history(body, light, state))
    folder = spice.run_folder()
    for variant in int1_step.STEP_RUNS:
        name = f"int1_step_{state}_{variant}"
        control = ["save i(vout1)",
                   f"tran {TIME_STEP} {step_end(variant) - SPLIT!r} 0 {TIME_STEP}",
                   f"wrdata {name}_split.txt i(vout1)"]
        run(name, steady, control, shifted(step_params(light, state, variant)))
        time, copy = int1_step.read_run(folder / f"{name}_split.txt")
        np.savetxt(folder / f"{name}.txt", np.column_stack([time + SPLIT, copy]))


def leak_runs(body, light):
    for state, first_light in HELD.items():
        name = f"int1_step_{state}"
        params = {"ilight": light, "ifirst": first_light * light, "pat0": -5e-6,
                  "pat1": 5e-6, "ppat": 2 * PERIOD,
                  "tpat": FIRST + PATTERN_START[state] * PERIOD + 5e-9}
        control = ["save i(vout1)",
                   f"tran {TIME_STEP} {FIRST + LEAK_CYCLES * PERIOD!r}",
                   f"wrdata {name}.txt i(vout1)"]
        run(name, body, control, params)


def main():
    try:
        folder = spice.run_folder()
        np.savetxt(folder / "int1_step_timing.txt", [[PERIOD, PHASE, GAP, FIRST, STEP_CYCLE]])
        np.savetxt(folder / "int1_step_stretch.txt", [STRETCH])
        body = deck_body()
        light = reference(body)
        for state in int1_step.STATES:
            step_runs(body, light, state)
        leak_runs(body, light)
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"int1_step_runs.py: {error}", file=sys.stderr)
        return 1
    return int1_step.main()


if __name__ == "__main__":
    sys.exit(main())
