# lucid-copier

lucid-copier is a switched-current second-order delta-sigma modulator on IHP
SG13G2. It digitises the current of an optical transceiver's monitor
photodiode, 0 to 20 uA with no transimpedance stage, into a 1-bit stream at
20.48 MHz for a 160 kHz band (oversampling ratio 64). It powers down between
monitor samples and wakes into a known state, with ready raised 49 clock
periods after the release of power-down.

Each integrator is built from two current copiers that share one summing node,
held at a virtual ground near 0.94 V by a grounded-gate conveyor. The input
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
the first clk edge must follow the fall of pd by at most one period. The
supplies may come up in any order and with pd in either state: the reference
starts from its zero-current state after any ramp or dip of VDDA. While pd
is high the clock generator holds phi1, phi2 and clk low. The decoded input
is 25 uA times the mean of dout, less 2.5 uA.

## 3 Results

The figures below come from one run of the whole sign-off,
`signoff run signoff/modulator.toml` as `.ci/run` calls it, on the
schematic netlists with estimated wire loads. No part of the design is
drawn yet, and no figure comes from the model or an extracted layout. Each
figure names the bench that made it; a dash is a corner at which the row
is not judged.

At the default 6 uA and the typical corner the whole circuit draws
2.13 mW from its supplies and clock inputs (`convert`).

The limits are the specification's, except in the rows marked "project",
which the project adds for what the specification implies. "unmet" marks a
row that stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|-----|-------|----|---------|--------|-------|
| int1_settling, error after one phase | <= 0.25 % | 0.0238 | 0.0145 | 0.0091 | int1_step |
| int1_leak, state lost a cycle | <= 0.5 % | 0.187 | 0.888 unmet | 0.002 | int1_step |
| int1_stability, overshoot | <= 10 % | 0.114 | 0.104 | 0.196 | int1_loop |
| int2_stability, overshoot | <= 10 % | 0 | 0 | 0 | int2_loop |
| input_stability, overshoot (0 and 19 uA) | <= 10 % | 7.44 | 4.12 | 9.15 | input_loop |
| bias_startup, error 1.5 us after release | <= 1 % | 3.4e-5 | 2.9e-4 | 6.2e-5 | convert |
| ready_time | <= 2.4 us | 2.393 | 2.393 | 2.393 | convert |
| conversion at 6 uA | <= 6 % of span | 0.51 | 4.86 | 4.90 | convert |
| conversion_typical at 1, 10, 19 uA | <= 2 % of span | 0.08, 0.00, 0.08 | - | - | convert |
| active_power at 1, 10, 19 uA | <= 3.2 mW | 2.11, 2.14, 2.15 | - | - | convert |
| powerdown_current | <= 2 uA | 0.0012 | 0.00029 | 0.062 | powerdown |
| offset, 3 sigma of 30 samples | -2 to 2 % of span | -1.07 to 0.93 | - | - | offset |
| reference_current (project) | 8.6 to 11.8 uA | 10.00 | 8.53 unmet | 11.89 unmet | bias_startup |
| decision_time at +-0.5 uA (project) | <= 2.1 ns | 1.29 | 1.62 | 1.20 | decision |
| decision_in_loop, worst (project) | <= 1.1 ns | 0.688 | 0.755 | 0.642 | convert |
| reset_cycles (project) | 32 edges | 32 | 32 | 32 | wakeup |
| first_kept_output (project) | 1 | 1 | 1 | 1 | wakeup |

At ss_cold and ff_hot the conversion error comes mostly from the
reference's spread, which the DAC levels follow: the reading is the input
divided by the reference's ratio to 10 uA (0.853 at ss_cold, 1.189 at
ff_hot). The span above the DAC's top level at ss_cold (near 19.2 uA) is
not yet judged; its row (span_top) is not built.

Rows not yet met or not yet built are listed in `signoff/pending`.

## 4 Set-up and use

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45 or newer, Icarus Verilog, Python 3 with numpy, and the IHP SG13G2
kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off.

The main job builds the sequencer and runs the whole circuit converting
6 uA at the typical corner, printing its figures (about 45 minutes on
one core; `IIN=10e-6` sets another input):

    make convert

The tests of the project's own measurement scripts run with:

    make test

Any bench runs alone at one corner, for example `make int1_step CORNER=ss_cold`.
`make signoff` runs the whole sign-off, which took 74 minutes on eight
cores, most of it the whole-circuit run at ss_cold.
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
