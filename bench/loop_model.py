#!/usr/bin/env python3
#==============================================================================
# loop_model.py  Runs of the loop's model with the sequencer in Icarus
#==============================================================================
"""model/model_bench.sv holds the real sequencer (logic/sequencer.sv) and
the loop's model (model/modulator.sv) with the timing of bench/convert.sp:
pd falls at 300 ns, the first clk edge follows one period later and clk
rises in the middle of phi1. It writes the outputs from the edge on which
ready rises, after lead of them are dropped, as a bitstream file
(bench/sndr.py reads it back).

kept_outputs() is the agreement's entry point: the 256 outputs after ready
for a constant input, without noise, from the reset state that the
transistors start from. characterised_outputs() characterises the blocks
at that input first (bench/characterise.py), which needs signoff's
environment.
"""
import pathlib
import subprocess
import tempfile

import sndr

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("logic/sequencer.sv", "model/modulator.sv", "model/model_bench.sv")
KEPT = 256


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compiles the model's bench into folder, from the sources as they stand."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_bench", "-o", str(program)]
                            + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run(parameters, folder, level, peak=0.0, tone_bin=0, samples=KEPT, lead=0,
        noise=False, seed=1, name="model_bits"):
    """Outputs of one model run as an array of 0 and 1. parameters is a
    parameter file, or None for the plan's ideal loop."""
    folder = pathlib.Path(folder)
    program = build(folder)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(program), f"+level={float(level)!r}", f"+peak={float(peak)!r}",
                 f"+tone_bin={tone_bin}", f"+samples={samples}", f"+lead={lead}",
                 f"+model_noise={int(noise)}", f"+model_seed={seed}", f"+out={output}"]
    if parameters is not None:
        arguments.append(f"+model_params={pathlib.Path(parameters).resolve()}")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or any(word in log for word in ("FATAL", "ERROR", "WARNING")):
        raise ModelError(f"the model run failed; see {folder / (name + '.log')}")
    try:
        return sndr.read_bits(output)
    except (OSError, ValueError) as error:
        raise ModelError(f"the model wrote no complete record: {error}")


def kept_outputs(parameters, iin, folder=None):
    """The first 256 outputs after ready for a constant input iin (A), no noise."""
    if folder is None:
        with tempfile.TemporaryDirectory() as scratch:
            return run(parameters, scratch, iin)
    return run(parameters, folder, iin, name="model_kept")


def characterised_outputs(iin, folder):
    """The model's 256 kept outputs for iin, its parameters characterised at
    iin at the corner that signoff gives; the parameter file is left in folder."""
    import characterise

    folder = pathlib.Path(folder)
    parameters = characterise.characterise(iin, folder / "characterise")
    path = folder / "model_params.txt"
    characterise.write_parameters(parameters, path)
    return kept_outputs(path, iin, folder)
