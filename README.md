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

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Its main plot, the
model's output spectrum at ff_hot, the corner of the lowest SNDR, is shown
below (model with the blocks characterised at ff_hot, first integrator
extracted; `signoff sim signoff/modulator.toml model --corner ff_hot`,
drawn by `doc/plots/spectrum.py`).

![Output spectrum of the model at ff_hot](doc/model_spectrum.png)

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
the first clk edge must follow the fall of pd by at least 1 ns and at most
one period. The lower bound covers the recovery time of the sequencer's
flip-flops (sg13g2_dfrbpq_1, at most 0.80 ns in the kit's slow Liberty)
through its pd buffers, and the flow times it (design notes, section 6.2). The
supplies may come up in any order and with pd in either state: the reference
starts from its zero-current state after any ramp or dip of VDDA. While pd
is high the clock generator holds phi1, phi2 and clk low. The decoded input
is 25 uA times the mean of dout, less 2.5 uA.

## 3 Results

The first integrator is drawn (doc/integrator1_layout.png) and every bench
simulates it extracted from its layout. The other blocks are simulated on
their schematics with estimated wire loads. The table gives each row's
figures, the view of the block that the row names, and the run that made
them. "CI" is `signoff run signoff/modulator.toml` as `.ci/run` called it on
a clean clone of the commit that enlarged the input mirror, after the
reference's kick into vbn and the input stage's wake-up boost (design
notes, sections 2.29 to 2.34 and 3); "make" is the named make target outside CI on the
netlists that the row gives, on earlier commits whose input stage differs
(design notes, sections 2.19 and 2.23). A dash is a corner at which the row
is not judged. "schematic" in the View column means that the row's own
block is on its schematic; the whole-circuit rows simulate the first
integrator extracted as well. "logic" is the sequencer's RTL and its routed
netlist in Icarus, and "routed" the flow's own parasitics of the routed
sequencer. "model" is the loop's real-number model, characterised at each
corner by short decks of the blocks (first integrator extracted, the others
schematic); the agreement row compares it with the whole circuit on
transistors from the same reset state. The offset row gives the mean and
3 sigma of its 30 samples.

The limits are the specification's, except in the rows marked "project".
"unmet" marks a row that stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | View | Run |
|-----|-------|----|---------|--------|------|-----|
| int1_settling, DAC step of 2.5 times the reference (25 uA at tt, 21 at ss_cold, 30 at ff_hot), error after one phase | <= 0.25 % | 0.233 | 0.315 unmet | 0.168 | extracted | CI |
| int1_leak, state lost a cycle (worse sign) | <= 0.5 % | 0.362 | 0.303 | 0.484 | extracted | CI |
| int1_stability, overshoot | <= 10 % | 0 | 0 | 0 | extracted | CI |
| int2_stability, overshoot | <= 10 % | 0.16 | 0 | 0.31 | schematic | CI |
| input_stability, overshoot (0 and 19 uA) | <= 10 % | 2.85 | 1.83 | 5.31 | schematic | CI |
| bias_startup, each consumer 1.5 us after release | <= 1 % | 0.049 | 0.210 | 0.029 | schematic | CI |
| bias_wake, the same at -40, 27, 85 C and 3.0, 3.6 V, worst (project) | <= 1 % | 0.074 | 0.441 | 0.004 | schematic | CI |
| ready_time | <= 2.4 us | 2.39308 | 2.39311 | 2.39307 | schematic | CI |
| conversion at 6 uA | <= 6 % of span | 0.51 | 5.35 | 4.90 | schematic | CI |
| conversion_typical at 1, 10, 19 uA | <= 2 % of span | 0.41, 0.00, 0.08 | - | - | schematic | CI |
| active_power at 1, 10, 19 uA | <= 3.2 mW | 2.15, 2.18, 2.19 | - | - | schematic | CI |
| offset, 3 sigma of 30 samples | -2 to 2 % of span | 0.14 +- 1.33 | - | - | schematic | CI |
| decision_in_loop, worst (project) | <= 1.1 ns | 0.691 | 0.757 | 0.644 | schematic | CI |
| powerdown_current, sequencer as routed kit cells | <= 2 uA | 0.0080 | 0.00088 | 0.391 | schematic | CI |
| startup_any_state, error 1.5 us after the supply (project) | <= 1 % | 0.049 | 0.206 | 0.004 | schematic | CI |
| input_tone, harmonics at -6 dBFS, 40 kHz (project) | <= -70 dBc | -72.0 | -70.05 | -72.6 | schematic | CI |
| reference_current (project) | 8.6 to 11.8 uA | 10.00 | 8.54 unmet | 11.81 unmet | schematic | CI |
| decision_time at +-0.5 uA, stand-in loads (project) | <= 2.1 ns | 1.29 | 1.62 | 1.20 | schematic | CI |
| latch_loads (project) | 1 | 1 | 1 | 1 | schematic | CI |
| reset_cycles (project) | 32 edges | 32 | 32 | 32 | logic | CI |
| ready_edge (project) | 49 T +-1 ns | 2.39297 us | 2.39301 us | 2.39294 us | logic | CI |
| logic_bench, failed checks | 0 | 0 | - | - | logic | CI |
| logic_reset, unknown outputs | 0 | 0 | - | - | logic | CI |
| flow_setup, worst slack at slow and fast, 5 % derate | >= 0 ns | 0.561 | - | - | routed | CI |
| flow_hold, worst slack at slow and fast, 5 % derate | >= 0 ns | 0.191 | - | - | routed | CI |
| flow_routing, router, antenna and DRC violations | 0 | 0 | - | - | routed | CI |
| reset_retiming (project) | 1 | 1 | 1 | 1 | schematic | CI |
| shifter_delay (project) | <= 5 ns | 0.63 | 0.84 | 0.53 | schematic | CI |
| shifter_static_current (project) | <= 100 nA | 2.2 | 1.4 | 31.5 | schematic | CI |
| span_top, ones at 20 uA (project, outside CI) | <= 0.95 | 0.895 | 1.000 unmet | 0.770 | schematic | make span_top |
| overload_recovery, 32 cycles (project, outside CI) | <= 1 % of span | 0.977 | 0.977 | 0.977 | schematic | make overload |
| model_sndr, -6 dBFS, 16384 samples | >= 54 dB | 54.94 | 55.72 | 54.34 | model | CI |
| model_sndr_goal (stretch) | >= 60 dB | 54.94 | 55.72 | 54.34 | model | CI |
| input_noise, estimate from .noise (stretch) | <= 3 nA | 6.40 | 5.82 | 6.96 | model | CI |
| agreement at 6 uA, model less transistors | -1 to 1 % of span | 0.98 | -0.49 | 0.00 | model | CI |

The first integrator's rows are judged on its extracted layout. Its
dummies turn on after their switches open, at half the switch's width, and
on its schematic the same bench reads a leak of 0.196, 0.194 and 0.279 %
and a settling error of 0.185, 0.302 and 0.132 % at tt, ss_cold and ff_hot
(`signoff sim --schematic` on the design of design notes, sections 2.29
and 2.30, whose input stage differs). The
settling row's step comes from the DAC at the loop's timing, and the step
that leaves a copier near its lowest current misses 0.25 % at ss_cold on
both views. The span above the DAC's top level at ss_cold (near
19.2 uA) is judged by the project row `span_top`, which runs outside CI
(`make span_top`) and stands in `signoff/pending` by analysis (design
notes, section 2.19).

The model rows come from the `model` bench, which characterises the blocks
at 10 uA and runs the model with each copier's sampled noise for 16384
samples of a -6 dBFS tone. The input-referred noise is an estimate from
.noise with the phases frozen, since ngspice has no periodic noise
analysis (design notes, sections 7.3 to 7.5). At ff_hot the SNDR lies
0.34 dB above its limit, inside the spread of one fixed-seed record, so the
row is met by the record and not by a margin of the design (section 7.8).

Rows not yet met or not yet built are listed in `signoff/pending`.

## 4 Set-up and use

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45 or newer, Icarus Verilog, Python 3 with numpy, the IHP SG13G2
kit under `PDK_ROOT`, and OpenROAD-flow-scripts under `FLOW_HOME` with its
ihp-sg13g2 platform, Yosys, OpenROAD and KLayout. Only a run whose last
line is SIGNOFF PASS is signed off.

`make all` builds the sequencer's RTL model for d_cosim, runs the stock
flow on it into build/flow (about 1.5 minutes on two cores) for its
gate-level netlist and that netlist as kit cells, and draws the first
integrator.

The main job builds the sequencer and the first integrator's layout, runs
the whole circuit converting 6 uA at the typical corner, then characterises
the blocks at that corner and input and runs the loop's model from the same
reset state, printing both sets of figures and their agreement (about 16
minutes of one core; `IIN=10e-6` sets another input):

    make convert

The tests of the project's own measurement scripts run with:

    make test

Any bench runs alone at one corner, for example `make int1_step CORNER=ss_cold`.
`make logic` and `make flow` run the sequencer's bench and its flow.
`make model` characterises the blocks at the corner and runs the loop's
real-number model (about 6 minutes of one core), and `make model_corners`
does so at the three corners.
`make layout` draws the first integrator into build/layout/integrator1.gds
(its picture is doc/integrator1_layout.png). Five recorded runs stay
outside CI: `make dac_mismatch` runs the DAC's levels in 30 mismatch
samples (design notes, section 2.31), `make crossings` runs the block benches at the crossing
corners, `make overload` the recovery from a 30 uA overload at the three
corners, `make span_top` the whole circuit at 20 uA at the three corners,
and `make comparator_threshold` the comparator's threshold and hysteresis
in 30 mismatch samples (design notes, section 5).
`make plots` runs the simulations of the datasheet's plots into
build/plots and draws them into doc/ (about 7 minutes for the spectrum and
the wake-up; `PLOTS="spectrum wakeup"` leaves out the first integrator's
step, which runs int1_step on both views). It installs matplotlib, which
only the plots import, and CI does not draw them.
`make signoff` runs the whole sign-off, both configurations, and
`make times` then adds up the analysis time that each of its runs printed.
The design notes, section 3, give the run times.
Continuous integration is `.ci/run`.

## 5 Files

| Folder    | Content                                                 |
|-----------|---------------------------------------------------------|
| circuit/  | one SPICE subcircuit a block, and the analog top        |
| logic/    | wake-up sequencer and its build rules                   |
| flow/     | sequencer's stock OpenROAD flow and its SPICE writer    |
| model/    | real-number model of the loop and its Icarus bench      |
| bench/    | ngspice testbenches and their measurement scripts       |
| tests/    | tests of the measurement scripts                        |
| layout/   | klayout.db script of the first integrator and its plot  |
| signoff/  | sign-off configurations, locked limits and pending list |
| doc/      | datasheet, its plots and their scripts, design review table and design notes |
