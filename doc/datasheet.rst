.. ============================================================================
.. datasheet.rst  Datasheet of the SI delta-sigma modulator
.. ============================================================================

=========================
lucid-copier datasheet
=========================

1 Description
=============

lucid-copier is a switched-current second-order delta-sigma modulator on
IHP SG13G2. It converts the current of an optical transceiver's monitor
photodiode, 0 to 20 uA with no transimpedance stage, into a 1-bit stream at
20.48 MHz for a 160 kHz band (oversampling ratio 64). It powers down
between monitor samples and wakes into a known state, with ready raised on
the 49th clock edge after the release of power-down.

The noise transfer function is a second-order Butterworth highpass. Each
integrator holds two cascode current copiers on one summing node, which a
grounded-gate conveyor keeps near 0.94 V. The first integrator feeds the
second through a copy of gain c1 = 0.1574, and the input feeds the second
integrator at half weight (c2 = 0.5) to keep its swing small. A
regenerative current comparator decides on the fall of phi2, and its bit
steers a switched current-source DAC into both integrators. The DAC sources
22.5 uA for a 1 and sinks 2.5 uA for a 0, so the decoded input is
25 uA times the mean of dout, less 2.5 uA. A weak-inversion beta-multiplier
biases every block. The analog blocks are hand-written SPICE on the kit's
3.3 V (sg13_hv) MOS devices. The wake-up sequencer is synthesisable
SystemVerilog on the kit's 1.2 V cells. It holds the integrators in reset
for 32 clock edges after pd falls, discards the next 16 outputs and then
raises ready.

1.1 Block diagram
-----------------

The signal path and the blocks that serve it are shown below.

.. code-block:: text

               in1 (x1)          out1 (0.157)          out2
    iin ->[input_stage]--->[integrator1]--->[integrator2]--->[comparator]--+--> bit
     PD        | in2 (x0.5)      ^                ^   ^                    |
               +-----------------|----------------+   |                    |
                                 | dac1               | dac2               |
                                 +-------[  dac  ]----+<-------------------+
    [bias] -> every block                                                  |
    pd, int_reset -> [level_up] -> [phase_gate] -> p1, p2, rst_a           |
    sequencer (1.2 V): clk, pd, bit_d -> int_reset, ready, dout <- [level_down]

2 Pins
======

The analog top (``circuit/modulator.sp``) and the sequencer
(``logic/sequencer.sv``) have the pins listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 13 13 16 10 48

   * - Pin
     - Block
     - Direction
     - Domain
     - Function
   * - vdda
     - modulator
     - supply
     - VDDA
     - analog supply
   * - vddd
     - modulator
     - supply
     - VDDD
     - logic and level-shifter supply
   * - vss
     - modulator
     - supply
     - 0 V
     - common ground
   * - iin
     - modulator
     - input
     - VDDA
     - photodiode anode, cathode at VDDA
   * - phi1
     - modulator
     - input
     - VDDA
     - sampling phase 1
   * - phi2
     - modulator
     - input
     - VDDA
     - sampling phase 2
   * - pd
     - both
     - input
     - VDDD
     - power-down, high to power down
   * - int_reset
     - both
     - sequencer output
     - VDDD
     - holds the integrators in reset
   * - bit_d
     - both
     - modulator output
     - VDDD
     - comparator decision
   * - clk
     - sequencer
     - input
     - VDDD
     - 20.48 MHz, rising in the middle of phi1
   * - ready
     - sequencer
     - output
     - VDDD
     - the first kept output is on dout
   * - dout
     - sequencer
     - output
     - VDDD
     - 1-bit stream, 0 until ready

The chip registers pd on the free-running clock from which clk is gated.
The first clk edge must follow the fall of pd by at least 1 ns and at most
one period, and while pd is high the clock generator holds phi1, phi2 and
clk low. The supplies may come up in any order and with pd in either state.

3 Operating conditions
======================

The IP is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input current (span)
     - 0
     -
     - 20
     - uA
   * - Clock frequency
     -
     - 20.48
     -
     - MHz
   * - phi1 and phi2 high time, each
     -
     - 23.4
     -
     - ns
   * - Non-overlap, phi1 to phi2 and phi2 to phi1
     -
     - 1
     -
     - ns
   * - Clock and phase edges, through 50 ohm
     -
     - 0.2
     -
     - ns

Every figure of this datasheet comes from one of the three corners in the
following table, which are the project's sign-off corners. The
specification's rows bind at every crossing of its supply and temperature
ranges with typical, slow and fast transistors.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - MOS
     - VDDA (V)
     - VDDD (V)
     - Temp. (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3
     - 1.2
     - 27
     - typical
   * - ss_cold
     - slow
     - 3.0
     - 1.08
     - -40
     - worst case
   * - ff_hot
     - fast
     - 3.6
     - 1.32
     - 85
     - best case

The photodiode of every testbench has a junction of 8 pF at zero bias
(grading 0.5, built-in voltage 0.6 V), 1 nA of dark current, 20 ohm of
series resistance and 1 pF of pad load. The input stage holds its junction
at the reverse bias given in the following table (``input_loop``, input
stage on its schematic, design notes, section 2.27). The testbenches hold
the largest of these capacitances, 5.4 pF, in a linear capacitor at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Photodiode junction
     - tt
     - ss_cold
     - ff_hot
   * - Reverse bias (V)
     - 0.80
     - 0.90
     - 0.7
   * - Capacitance (pF)
     - 5.2
     - 5.1
     - 5.4

4 Electrical characteristics
============================

Each figure below names its view and its run. The views are the following.

* extracted: the first integrator extracted from its drawn layout, with
  the other blocks on their schematics.
* schematic: the block that the row names on its schematic with estimated
  wire loads. Whole-circuit rows simulate the first integrator extracted
  as well, since it is the only drawn block.
* model: the loop's real-number model, its parameters characterised at the
  corner by short decks of the blocks (first integrator extracted, the
  others schematic).
* logic and routed: the sequencer's RTL and routed netlist in Icarus, and
  the flow's own parasitics of the routed sequencer.

The runs are the following.

* CI: ``signoff run signoff/modulator.toml`` as the continuous-integration
  script called it on a clean clone of the commit that merged the trials of
  the higher-overdrive copier, with the enlarged reference (design notes,
  sections 2.29 to 2.32 and 3).
* make span_top and make overload: those make targets outside CI, on
  earlier commits whose input stage differs (design notes, sections 2.19
  and 2.23).

Min and Max are over tt, ss_cold and ff_hot, with the corner that gave
them, and Typ is at tt. A row judged at tt alone shows Typ only. The limits
are the specification's except where marked "project", and "unmet" marks a
row that stands in ``signoff/pending`` (section 7).

4.1 Conversion and power
------------------------

The conversion of a constant input on transistors, with the sequencer
acting, gives the figures in the following table. The error is the
distance of the decoded mean of the 256 outputs after ready from the input,
in % of the 20 uA span.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 9 8 8

   * - Parameter, condition
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Conversion error at 6 uA
     - <= 6
     - 0.51 (tt)
     - 0.51
     - 5.35 (ss_cold)
     - % span
     - schematic
     - CI
   * - Conversion error at 1, 10 and 19 uA, tt
     - <= 2
     -
     - 0.41, 0.00, 0.08
     -
     - % span
     - schematic
     - CI
   * - Active power at 1, 10 and 19 uA, tt
     - <= 3.2
     -
     - 2.15, 2.18, 2.19
     -
     - mW
     - schematic
     - CI
   * - Active power at 6 uA (not judged)
     -
     - 1.675 (ss_cold)
     - 2.171
     - 2.802 (ff_hot)
     - mW
     - schematic
     - CI
   * - Offset at zero input, mean and 3 sigma of 30 samples, tt
     - -2 to 2
     -
     - 0.14 +- 1.33
     -
     - % span
     - schematic
     - CI
   * - Model less transistors at 6 uA, 256 outputs
     - -1 to 1
     - -0.49 (ss_cold)
     - 0.98
     - 0.98 (tt)
     - % span
     - model
     - CI

The error at 6 uA at ss_cold and ff_hot comes from the DAC's levels, which
follow the reference current (section 4.2). One output in 256 is 0.49 % of
span, so the agreement row resolves no finer than that. At tt the model
reads two outputs more than the circuit (88 against 86 ones), which is
inside the row's 1 % by 0.02 % of span.

The conversion rows run without mismatch. Over 30 fixed-seed mismatch
samples at tt (``make dac_mismatch``, bias, DAC and input stage on their
schematics, first integrator extracted) the DAC's span into the first
integrator has a sigma of 0.84 % and the reference 0.86 %, which moves the
6 uA reading by 0.77 % of span at 3 sigma (sigma 0.26 %). Added to the
readings above, that takes ss_cold to 6.12 %, past the 6 % limit, and
ff_hot to 5.67 %. With the input stage's own draws as well (its output at
6 uA, sigma 1.99 %), 3 sigma is 1.80 %, and ss_cold would reach about
7.2 % (design notes, sections 2.31 and 2.34).

4.2 Wake-up, power-down and reference
-------------------------------------

The release from power-down and the reference give the figures in the
following table. Section 6.2 shows the wake-up.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 9 8 8

   * - Parameter, condition
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Release of pd to ready
     - <= 2.4
     - 2.39307 (ff_hot)
     - 2.39308
     - 2.39311 (ss_cold)
     - us
     - schematic
     - CI
   * - Bias at each consumer 1.5 us after release, error from final
     - <= 1
     - 0.029 (ff_hot)
     - 0.049
     - 0.210 (ss_cold)
     - %
     - schematic
     - CI
   * - The same at -40, 27 and 85 C and 3.0 and 3.6 V, phases held low
       (project)
     - <= 1
     - 0.002 (ff_hot)
     - 0.053 (27 C, 3.0 V)
     - 0.441 (ss_cold, 85 C, 3.0 V)
     - %
     - schematic
     - CI
   * - Bias 1.5 us after the supplies return, error from final (project)
     - <= 1
     - 0.004 (ff_hot)
     - 0.049
     - 0.206 (ss_cold)
     - %
     - schematic
     - CI
   * - Power-down supply current, zero input, clocks stopped
     - <= 2
     - 0.00088 (ss_cold)
     - 0.0080
     - 0.391 (ff_hot)
     - uA
     - schematic
     - CI
   * - Reference current (project, unmet)
     - 8.6 to 11.8
     - 8.54 (ss_cold)
     - 10.00
     - 11.81 (ff_hot)
     - uA
     - schematic
     - CI
   * - Clock edges with int_reset high
     - 32
     - 32
     - 32
     - 32
     - edges
     - logic
     - CI
   * - ready after the fall of pd, 49 periods (project)
     - 2.39167 to 2.39367
     - 2.39294 (ff_hot)
     - 2.39297
     - 2.39301 (ss_cold)
     - us
     - logic
     - CI

The whole-circuit rows (ready, bias and power-down current) run the
sequencer's RTL in d_cosim, and the power-down current includes the
sequencer as routed kit cells. The bias rows read each consumer's own
current, the drop across its degeneration resistor, because the gate lines
of ib_in, ib_i1 and ib_i2 carry 2 pF each and settle after the sinks that
pull them. The second row takes each corner's transistors and passives to
both ends of the supply and temperature ranges, where slow transistors
start the reference latest when warm (design notes, section 2.33).

4.3 Blocks
----------

The block benches give the figures in the following table. Overshoot is
that of a small step while the loop samples.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 9 8 8

   * - Parameter, condition
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - First integrator copier loop, overshoot
     - <= 10
     - 0
     - 0
     - 0
     - %
     - extracted
     - CI
   * - Second integrator copier loop, overshoot
     - <= 10
     - 0 (ss_cold)
     - 0.16
     - 0.31 (ff_hot)
     - %
     - schematic
     - CI
   * - Input stage regulation loop, overshoot at 0 and 19 uA
     - <= 10
     - 1.83 (ss_cold)
     - 2.85
     - 5.31 (ff_hot)
     - %
     - schematic
     - CI
   * - Input stage harmonics, -6 dBFS at 40 kHz (project)
     - <= -70
     - -72.6 (ff_hot)
     - -72.0
     - -70.05 (ss_cold)
     - dBc
     - schematic
     - CI
   * - DAC settling after p2 falls, +-0.5 uA, stand-in loads (project)
     - <= 2.1
     - 1.20 (ff_hot)
     - 1.29
     - 1.62 (ss_cold)
     - ns
     - schematic
     - CI
   * - Decision in the loop, worst over a conversion (project)
     - <= 1.1
     - 0.644 (ff_hot)
     - 0.691
     - 0.757 (ss_cold)
     - ns
     - schematic
     - CI
   * - level_up delay, worse edge (project)
     - <= 5
     - 0.53 (ff_hot)
     - 0.63
     - 0.84 (ss_cold)
     - ns
     - schematic
     - CI
   * - Level shifters and phase gate, static current (project)
     - <= 100
     - 1.4 (ss_cold)
     - 2.2
     - 31.5 (ff_hot)
     - nA
     - schematic
     - CI

The comparator's latch loads and the phase gate's retiming of int_reset
pass at every corner (project rows ``latch_loads`` and
``reset_retiming``, schematic, CI).

The first integrator's step and leak, on its extracted layout, give the
figures in the following table. The step comes from the DAC's bit at the
loop's timing, from states held near +15 and -15 uA (design notes, section
2.30), and the leak is the worse sign of the state lost a cycle.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 9 8 8

   * - Parameter, condition
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - First integrator, DAC step of 2.5 times the reference (25 uA at tt,
       21 uA at ss_cold, 30 uA at ff_hot), error after one phase (unmet)
     - <= 0.25
     - 0.168 (ff_hot)
     - 0.233
     - 0.315 (ss_cold)
     - %
     - extracted
     - CI
   * - First integrator, state lost a cycle
     - <= 0.5
     - 0.303 (ss_cold)
     - 0.362
     - 0.484 (ff_hot)
     - %
     - extracted
     - CI

On the schematic (``signoff sim --schematic``, on the design of design
notes section 2.29, whose input stage differs) the same bench reads a
settling error of 0.185, 0.302 and 0.132 % and a leak of 0.196, 0.194 and
0.279 % at tt, ss_cold and ff_hot. The extracted leak at ff_hot reads
0.397 % with y's wiring capacitance halved and 0.695 % with it doubled
(design notes, section 2.29).

4.4 Model
---------

The loop's model gives the figures in the following table, from 16384
outputs of a -6 dBFS tone (5 uA peak about 10 uA) with each copier's
sampled noise, seed 1. The noise is an estimate from ``.noise`` with the
phases frozen, since ngspice has no periodic noise analysis, and it leaves
out the photodiode's shot noise.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 9 8 8

   * - Parameter, condition
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - SNDR in 160 kHz
     - >= 54
     - 54.34 (ff_hot)
     - 54.94
     - 55.72 (ss_cold)
     - dB
     - model
     - CI
   * - SNDR goal (stretch, missed)
     - >= 60
     - 54.34 (ff_hot)
     - 54.94
     - 55.72 (ss_cold)
     - dB
     - model
     - CI
   * - SNDR without noise (not judged)
     -
     - 64.62 (ff_hot)
     - 66.24
     - 67.25 (ss_cold)
     - dB
     - model
     - CI
   * - Input-referred noise in 160 kHz, estimate (stretch, missed)
     - <= 3
     - 5.82 (ss_cold)
     - 6.40
     - 6.96 (ff_hot)
     - nA
     - model
     - CI

At ff_hot the SNDR lies 0.34 dB above the limit. The noise estimate with
the quantisation noise sets about 53.6 to 53.9 dB there, and the figure of
one fixed-seed record of 16384 outputs moves by about 0.4 dB with any
change of the loop, so the row is met by this record and not by a margin
of the design (design notes, section 7.8).

4.5 Sequencer
-------------

The sequencer's bench, reset test and flow give the figures in the
following table, each at one corner because the logic simulation does not
depend on the transistor corners and the flow times the kit's slow and fast
libraries itself.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 11 11

   * - Parameter, condition
     - Limit
     - Value
     - View
     - Run
   * - Bench around the model, failed checks
     - 0
     - 0
     - logic
     - CI
   * - Reset test, unknown outputs
     - 0
     - 0
     - logic
     - CI
   * - Worst setup slack, slow and fast, 5 % derate (ns)
     - >= 0
     - 0.561
     - routed
     - CI
   * - Worst hold slack, slow and fast, 5 % derate (ns)
     - >= 0
     - 0.191
     - routed
     - CI
   * - Router, antenna and DRC violations
     - 0
     - 0
     - routed
     - CI

5 Model parameters
==================

The model bench characterises the blocks at 10 uA at each corner and gives
the parameters in the following table (first integrator extracted, other
blocks schematic, run CI, design notes, section 7.4). Currents into a
summing node are positive when sourced.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Input stage at 10 uA (uA); gain; pole (ns)
     - 9.989; 0.9931; 130.2
     - 9.994; 0.9905; 152.9
     - 9.947; 0.9947; 109.6
   * - DAC into x1, high / low (uA)
     - 22.499 / -2.497
     - 19.219 / -2.133
     - 26.563 / -2.949
   * - DAC into x0.5, high / low (uA)
     - 11.251 / -1.249
     - 9.610 / -1.067
     - 13.283 / -1.475
   * - offset1 / offset2 (nA)
     - -19.1 / 5.0
     - -16.7 / 4.5
     - -3.7 / 9.3
   * - leak1 / leak2, a cycle (%), fit uncertain by about 0.4 %
     - 0.55 / -0.07
     - 0.25 / -0.10
     - 0.38 / 0.06
   * - settling1 / settling2 (%)
     - 0.0049 / 0.0008
     - 0.0052 / 0.0019
     - 0.0037 / 0.0003
   * - copy_gain; copy_offset (nA)
     - 0.1616; 635
     - 0.1793; 1711
     - 0.1568; 145
   * - Comparator threshold after a 0 / after a 1 (nA)
     - 275 / -209
     - 147 / -275
     - 400 / -209
   * - Noise a sample, x1, phi1 / phi2 (nA)
     - 38.3 / 30.3
     - 34.1 / 27.2
     - 42.2 / 33.4
   * - Noise a sample, x0.5, phi1 / phi2 (nA)
     - 31.6 / 22.3
     - 28.3 / 19.7
     - 34.8 / 24.7

The leak of the first integrator is measured directly by ``int1_step``,
and the fit above only sets the model's balance together with the offset.

6 Typical performance plots
===========================

Each plot is drawn by a script in ``doc/plots/`` from the run folders of
``make plots``, which runs ``signoff sim`` for each one into
``build/plots/``. The script and the run are named in each figure's
footnote.

6.1 Output spectrum
-------------------

.. figure:: model_spectrum.png
   :width: 100%

   Output spectrum of the model at ff_hot, the corner of the lowest SNDR
   (model, blocks characterised at ff_hot with the first integrator
   extracted; ``signoff sim signoff/modulator.toml model --corner ff_hot``,
   drawn by ``doc/plots/spectrum.py``). That run read 54.34 dB with the
   copiers' noise and 64.62 dB without, the figures of CI. The tone reads
   -7.51 dBFS because the DAC's range at ff_hot is 29.51 uA instead of
   25 uA.

6.2 Wake-up
-----------

.. figure:: wakeup.png
   :width: 100%

   Bias outputs after the fall of pd at each corner (bias block on its
   schematic into stand-in consumer diodes; ``signoff sim
   signoff/modulator.toml bias_startup --corner tt,ss_cold,ff_hot``), and
   pd, int_reset and ready of the sequencer (RTL in d_cosim; ``signoff sim
   signoff/modulator.toml wakeup --corner tt``), drawn by
   ``doc/plots/wakeup.py``. The gate lines of ib_in, ib_i1 and ib_i2 carry
   2 pF each, so they settle after ib_dac and ib_cmp. The reference core
   overshoots once after its kick, to about twice its current, which pulls
   those lines down from VDDA the faster. The narrow spike at the release
   is the power-down edge coupling through gate capacitance.

In the runs of the plot (``make plots``) the bias bench reads 0.029, 0.150
and 0.002 % at 1.5 us at tt, ss_cold and ff_hot, and ready rises 2.393 us
after the fall of pd. The bias rows of section 4.2 are read at the real
consumers, in the whole circuit.

6.3 First integrator step
-------------------------

.. figure:: int1_step.png
   :width: 100%

   The first integrator's output copy, which follows copier b, through the
   cycle before the step and the step's cycle at tt, on the schematic and
   extracted from the layout, for the states held near +15 uA (up) and
   -15 uA (down). The DAC's bit steps copier a by 25 uA in phi1, and copier
   b copies it in phi2. Runs: the step runs of ``signoff sim
   signoff/modulator.toml int1_step --corner tt``, with ``--schematic`` for
   the schematic, on the design of design notes section 2.29, drawn by
   ``doc/plots/int1_step.py``.

6.4 Layout
----------

.. figure:: integrator1_layout.png
   :width: 70%

   The first integrator as drawn (``layout/integrator1.py``), plotted from
   ``build/layout/integrator1.gds`` by ``layout/plot.py``.

7 Known limits
==============

The following items stand in ``signoff/pending`` or are missed stretch
rows.

* Top of the span at ss_cold (``span_top``, make span_top). The DAC's
  levels follow the reference, which runs 14.7 % low at ss_cold, so the
  DAC's top level is near 19.2 uA and a 20 uA input holds the bit at 1:
  all 256 outputs are ones (limit 0.95 of them). tt reads 0.895 and
  ff_hot 0.770, on the design before the input stage's output filter.
  No element of the kit spreads by less than 10 % and the
  specification allows no trim (design notes, section 2.19).
* Reference current (``reference_current``): 8.54 uA at ss_cold and
  11.81 uA at ff_hot against the project's 8.6 to 11.8 uA, set by the rsil
  sheet spread of +-14 %.
* Recovery from a 30 uA overload (``overload_recovery``, make overload):
  the 128 outputs after 32 cycles of recovery read 0.977 % of span from
  the run without overload at every corner (limit 1 %). That figure is one
  output in 128, so the row cannot tell a perfect recovery from one count
  off. Every window that starts 10, 6 and 2 cycles after the light's
  return at tt, ss_cold and ff_hot is within 1 % (design notes, section
  2.23). The run predates the input stage's output filter.
* First integrator's settling (``int1_settling``): the DAC's step of 2.5
  times the reference current (25 uA at tt, 21 uA at ss_cold, 30 uA at
  ff_hot), which leaves copier a near its lowest current, settles to
  0.315 % extracted at ss_cold (0.30 % on the schematic of an earlier
  input stage), against
  0.25 %. A 25 uA step at ss_cold takes the copier to a lower current
  still, so it fails as well. The
  memory's time constant there is (C_ga + C_y)/gm, about 4.5 ns, and the
  sampled noise bounds gm from the other side (design notes, section
  2.30). A memory at a higher overdrive with less storage settles in time
  at the same noise, but its leak at ff_hot misses 0.5 % once drawn
  (section 2.32).
* Conversion under mismatch (``conversion_mismatch``): the DAC's levels
  alone, at 3 sigma, would take the 6 uA reading at ss_cold to 6.12 % of
  span, and with the input stage's own draws 3 sigma is 1.80 %, which
  would take ss_cold to about 7.2 % (section 4.1).
* Sign-off time (``signoff_time``): 82 minutes on eight cores against an
  aim of 50, and 480 CPU-minutes of analysis against 250 (design notes,
  section 3).
* Model SNDR goal and input noise (stretch rows): 54.3 to 55.7 dB against
  60 dB, and 5.8 to 7.0 nA against 3 nA. The first integrator's own
  devices set the noise.

The model does not carry the input stage's distortion. Only the first
integrator is drawn, and every other block is simulated on its schematic
with estimated wire loads.

8 Planted faults
================

The sign-off plants the slips in the following table in a copy of the
design and requires each to fail the named check.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Fault
     - Slip
     - Fails
   * - ``floating_dummy``
     - The end dummies of the first integrator's memory array drawn without
       their gate ties
     - LVS of the drawn cell
   * - ``input_filter_bypass``
     - The input mirror's output devices left on mi instead of the filtered
       line
     - ``model_sndr`` (50.4, 51.9 and 49.5 dB at tt, ss_cold and ff_hot)
   * - ``comparator_clamp_on_n``
     - The comparator's power-down clamp of in drawn on n, which conducts
       against xon across the supply in power-down
     - ``powerdown_current`` (207, 164 and 254 uA at tt, ss_cold and
       ff_hot)
   * - ``sequencer_ready_early``
     - ready raised one clock edge early
     - ``logic_bench``
   * - ``sndr_band_edge``, ``sndr_signal_scale``
     - The SNDR script's band edge and signal scale off by a factor of two
     - the SNDR script's tests
