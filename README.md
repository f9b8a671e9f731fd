# lucid-copier

lucid-copier is a switched-current second-order delta-sigma modulator on IHP
SG13G2. It digitises the current of an optical transceiver's monitor
photodiode, 0 to 20 uA with no transimpedance stage, into a 1-bit stream at
20.48 MHz for a 160 kHz band (oversampling ratio 64). It powers down between
monitor samples and wakes into a known state, with ready raised 49 clock
periods after the release of power-down.

Each integrator is built from two current copiers that share one summing node,
held at a virtual ground near 1.0 V by a grounded-gate conveyor. The input
feeds the second integrator at half weight, which keeps its internal swing
small. All analog circuits are hand-written SPICE on the kit's 3.3 V
(sg13_hv) MOS devices, and the wake-up sequencer is synthesisable
SystemVerilog in the 1.2 V domain.

## 1 Block diagram

The signal path and the blocks that serve it are shown below.

```
            in1 (x1)          out1 (0.157)          out2
 iin ->[input_stage]--->[integrator1]--->[integrator2]--->[comparator]--+--> bit
  PD        | in2 (x0.5)      ^                ^   ^                    |
            +-----------------|----------------+   |                    |
                              | dac1               | dac2               |
                              +-------[  dac  ]----+<-------------------+
 [bias] -> every block                                                  |
 pd, int_reset -> [level_up] -> [phase_gate] -> p1, p2, rst_a           |
 sequencer (1.2 V): clk, pd, bit_d -> int_reset, ready, dout <- [level_down]
```

## 2 Pins

The analog top (`circuit/modulator.sp`) and the sequencer (`logic/sequencer.sv`)
have the pins listed in the following table.

| Pin       | Block     | Direction | Domain | Function                                      |
|-----------|-----------|-----------|--------|-----------------------------------------------|
| vdda      | modulator | supply    | 3.0 to 3.6 V | analog supply                           |
| vddd      | modulator | supply    | 1.08 to 1.32 V | logic and level-shifter supply        |
| vss       | modulator | supply    | 0 V    | common ground                                 |
| iin       | modulator | input     | VDDA   | photodiode anode, cathode at VDDA             |
| phi1      | modulator | input     | VDDA   | sampling phase 1, 23.4 ns of 48.83 ns         |
| phi2      | modulator | input     | VDDA   | sampling phase 2, 1 ns after phi1             |
| pd        | both      | input     | VDDD   | power-down, high to power down                |
| int_reset | both      | sequencer output | VDDD | holds the integrators in reset       |
| bit_d     | both      | modulator output | VDDD | comparator decision                  |
| clk       | sequencer | input     | VDDD   | 20.48 MHz, rising in the middle of phi1       |
| ready     | sequencer | output    | VDDD   | first kept output is on dout                  |
| dout      | sequencer | output    | VDDD   | 1-bit stream, 0 until ready                   |

The chip registers pd on the free-running clock from which clk is gated, and
the first clk edge must follow the fall of pd by at most one period. pd must
be high while VDDA comes up: the reference's start-up is armed in power-down,
and a supply ramp with pd low leaves the reference off. While pd
is high the clock generator holds phi1, phi2 and clk low. The decoded input
is 25 uA times the mean of dout, less 2.5 uA.

## 3 Results

The figures below come from `signoff sim` runs of the benches in
`signoff/modulator.toml` on the schematic netlists, with estimated wire loads.
No part of the design is drawn yet, and no figure comes from the model or an
extracted layout. Each figure names the bench that made it.

RESULTS_TABLE

Rows not yet met or not yet built are listed in `signoff/pending`.

## 4 Set-up and use

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45 or newer, Icarus Verilog, Python 3 with numpy, and the IHP SG13G2
kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off.

The main job builds the sequencer and runs the whole circuit converting
6 uA at the typical corner, printing its figures:

    make convert

The tests of the project's own measurement scripts run with:

    make test

Any bench runs alone at one corner, for example `make int1_step CORNER=ss_cold`.
`make signoff` runs the whole sign-off, which takes tens of minutes.
Continuous integration is `.ci/run`.

## 5 Files

| Folder    | Content                                                 |
|-----------|---------------------------------------------------------|
| circuit/  | one SPICE subcircuit a block, and the analog top        |
| logic/    | wake-up sequencer and its build rule                    |
| bench/    | ngspice testbenches and their measurement scripts       |
| tests/    | tests of the measurement scripts                        |
| signoff/  | sign-off configuration, locked limits and pending list  |
| doc/      | design review table and design notes                    |
