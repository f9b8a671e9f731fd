#==============================================================================
# test_netlist.py  Gate-level Verilog to SPICE
#==============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("netlist_script", ROOT / "flow" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

VERILOG = (CASES / "netlist_small.v").read_text()
SPICE = (CASES / "cells_small.spice").read_text()
MODELS = (CASES / "cells_small.v").read_text()


def convert(verilog=VERILOG, **options):
    text, cells = netlist.convert(verilog, SPICE, MODELS, **options)
    return text.splitlines(), cells


def test_known_netlist():
    lines, cells = convert()
    assert cells == 3
    body = lines[lines.index(".subckt sequencer_gates vddd vss a clk q y") + 1:]
    assert body == [
        "x_1_ n1 a q vddd vss cell_nand",
        "xstate_0___DFF_ q open_state_0___DFF__QN clk n1 vddd vss cell_ff",
        "xout1 y q vddd vss cell_inv",
        ".ends sequencer_gates",
    ]


def test_port_order_and_name():
    lines, _ = convert(name="block_cells", ports=["clk", "a", "y", "q"])
    assert ".subckt block_cells vddd vss clk a y q" in lines


def test_kit_pin_order_with_continuation():
    assert netlist.spice_pins(SPICE)["cell_inv"] == ["Y", "A", "VDD", "VSS"]
    assert netlist.spice_pins(SPICE)["cell_ff"] == ["Q", "QN", "CLK", "D", "VDD", "VSS"]


def test_wrong_ports_fail():
    with pytest.raises(netlist.NetlistError):
        convert(ports=["a", "clk", "q"])


@pytest.mark.parametrize("old, new", [
    (".Y(n1),", ".Y(n1)"),                 # missing comma
    ("cell_inv out1", "cell_buf out1"),    # not a kit cell
    (".A(a));", ".A(1'b0));"),             # constant on a pin
    (".CLK(clk));", ".CLK());"),           # floating input
    (".D(n1),", ""),                       # missing input
    (".A(a));", ".A(a), .Z(a));"),         # no such pin
    ("assign y = n2;", "assign y = q;"),   # two ports joined
    ("endmodule", ""),                     # cut short
    (" wire n2;", " wire [1:0] n2;"),      # vector
])
def test_garbled_netlist_fails(old, new):
    assert old in VERILOG
    with pytest.raises(netlist.NetlistError):
        convert(VERILOG.replace(old, new, 1))


def test_two_modules_fail():
    with pytest.raises(netlist.NetlistError):
        convert(VERILOG + VERILOG)


def test_main_writes_and_fails_on_missing_input(tmp_path):
    output = tmp_path / "cells.sp"
    arguments = ["--kit-spice", str(CASES / "cells_small.spice"),
                 "--kit-verilog", str(CASES / "cells_small.v")]
    assert netlist.main([str(CASES / "netlist_small.v"), str(output), *arguments]) == 0
    assert output.read_text().splitlines()[1].startswith("* cells.sp  Routed block")
    assert netlist.main([str(tmp_path / "none.v"), str(output), *arguments]) == 1
