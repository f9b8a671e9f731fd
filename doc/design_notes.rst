.. ============================================================================
.. design_notes.rst  Design failures, their causes and fixes
.. ============================================================================

==============
Design notes
==============

1 Departures from the plan
==========================

The plan is the document *Switched-Current Delta-Sigma Modulator:
Architecture*; section 3 (blocks and ports) and section 5 (budgets) are the
parts that these departures touch.

1.1 One conveyor for both copiers
---------------------------------

The plan gives each copier of an integrator its own grounded-gate conveyor.
The first cut shares one summing node x and one conveyor between the two
memory transistors of each integrator, and the conveyor's drain is switched
onto the gate of whichever copier samples. The node x therefore sits at the
same voltage in both phases, so the holding memory sees no drain step when
the other starts to sample, and the two copiers' bias currents cancel exactly
in the difference equation. A conveyor per copier would put the drain of the
holding memory on a node that moves with the sampling copier's settling.

Each copier source is 60 uA (30 uA in the second integrator). The memory
transistor also carries half of the conveyor's bias, so it runs at 70 uA
(35 uA). The memory sizes and the settling time constant are set for that
current.

1.2 Virtual ground at 1.0 V
---------------------------

The conveyor's gate comes from a replica stack (``xmvr`` on ``xmvx``), which
puts x near 1.0 V at every corner. The input stage's mirror outputs, the DAC
outputs and the first integrator's output copy all meet the integrators at
that level, so every source into a summing node keeps at least 0.3 V of
headroom above its saturation voltage at ss_cold.

2 Failures met and their fixes
==============================

The failures below were met while the first cut was simulated. Each entry
gives the case, its cause and the fix. Every figure in this section comes
from ``signoff sim`` runs of the named bench at the named corner on the
schematic netlists, with estimated wire loads; none comes from the model
or an extracted layout.

2.1 Dummy size and the first integrator's leak
-----------------------------------------------

With dummies of half the memory switch's width, sized for an even split of
the channel charge, ``int1_step`` at tt gave a leak of 0.593% a cycle
against the specification's 0.5%. The switch closes between the conveyor's
drain, a low-impedance node while sampling, and the storage capacitor, so
the split need not be even. Dummies at three quarters of the switch width
(0.45 um against 0.6 um) gave 0.315% at tt, but 0.661% at ss_cold. With the
photodiode dark, dummies of 0.525 um gave 0.486% at ss_cold and full-size
dummies 0.361%, so the first integrator now has full-size dummies. Section
2.10 shows that charge injection is not the main cause of the leak that
remains at ss_cold, and what the leak reads with the bench's present
stimulus.

2.2 Whole-circuit operating point in power-down
-----------------------------------------------

The first ``convert`` run stopped in its operating point, with every node
at nan. In power-down every source into the summing nodes x, the dump node
and the input lines is off, and the steering joins them into one net that
only off devices touch, so the operating point is singular. Each integrator
now ties x low in power-down, and the first integrator ties the dump node
low. The input lines reach the dump node through the steering, which selects
the dump side while rst_a is high.

2.3 The sequencer model misses a reset asserted at time 0
---------------------------------------------------------

The Icarus shim of d_cosim applies the first input values before the
Verilog processes start to wait, so a pd that is already high at time 0
gives no edge, and the registers stay unknown until a clock edge. The bench
clock generator (``bench/clockgen.sp``) therefore holds pd high for the
operating point, lowers it for 1 ns and raises it again at 2 ns, long
before the release.

2.4 Double clock edges at the bridges
-------------------------------------

An adc_bridge with a band between its low and high thresholds reports an
unknown level inside the band, and Verilog takes both 0 to x and x to 1 as
rising edges, so a 200 ps clock edge was counted twice. Both thresholds now
sit at VDDD/2.

2.5 The settled reference run of int1_step took other decisions
---------------------------------------------------------------

``int1_step`` compares the first integrator's step with the same step in a
run whose phi1 is five times longer. A decision near the comparator's
threshold went the other way in the long run, 13 cycles after release, and
the measurement found no common step. The step is now taken at the first
0 to 1 decision after the release of reset, where both runs still agree.
At ff_hot with the photodiode dark, the first decision after reset was a 1
and the next 0 to 1 decision came 18 cycles later, beyond the long run's
twelve cycles, so the bench found no step. With 10 uA of light the loop
fell into a 0101 limit cycle, in which state and decision move together,
and the leak fit could not part them (its sign changed between corners).
The bench now runs with 2 uA of light, where the state ramps over five or
six cycles between 0 to 1 decisions, and its long run covers 16 cycles.

2.6 Power-down operating point at the cold corner
-------------------------------------------------

``powerdown`` and ``convert`` at ss_cold stopped in their operating point
with the supplies at full value from time 0: in power-down the nodes
between off devices have only leakage to set them, and the solver found no
point at -40 C. Both benches now ramp VDDA and VDDD from zero over 100 ns,
which gives a trivial operating point, and the circuit settles into
power-down during the ramp as a chip does when it is switched on.

2.7 A floating comparator node drew 1 uA in power-down
------------------------------------------------------

``powerdown`` at ss_cold read about 1 uA while the tt run read 1.2 nA. The
comparator's internal node m had no device to hold it in power-down and
settled near mid-supply, where it left a gate in the latch half on. An hv
PMOS (``xom``, 0.5/0.45 um, gate pd_b) now ties m to VDDA in power-down, and
the same bench reads 0.29 nA at ss_cold.

2.8 Mismatch draws that had no operating point
----------------------------------------------

Three of the first 30 ``offset`` samples at tt stopped with "timestep too
small" at the photodiode junction in the operating point, with VDDA at full
value from time 0. The bench now ramps VDDA from zero, holds pd high until
200 ns and starts the phases 0.3 us after the release of pd, as a wake-up
does.

2.9 The reference does not start on a supply ramp with pd low
-------------------------------------------------------------

With VDDA ramped from zero and pd held low throughout, the first trial of
the bench in 2.8 read no current in the first integrator: the reference had
not started. Its start-up leg is armed in power-down, where pd_a pulls the
sense node low; with pd low during the ramp, the sense node follows VDDA up
through the junction and gate capacitance of ``xpsn`` and ``xpkk``, so the
kick device never turns on. The interface therefore requires pd to be high
while VDDA comes up, which is also the state in which the IP spends its time
between samples; the README states the rule, and every bench follows it.
Start-up from a supply ramp with pd low is not built.

2.10 The first integrator's leak at ss_cold (unmet)
---------------------------------------------------

``int1_step`` at ss_cold reads a leak above the specification's 0.5% a
cycle; tt and ff_hot meet it. Three attempts are recorded, all on the
schematic at ss_cold with ``signoff sim``:

1. Dummy width. With the photodiode dark, dummies of 0.45, 0.525 and
   0.6 um read 0.661%, 0.486% and 0.361%. Full-size dummies are kept.
2. Stimulus. With full-size dummies and 2 uA of light (the bench's
   present stimulus, section 2.5) the same corner reads 0.888%, tt 0.187%
   and ff_hot 0.002%. The leak is not one linear coefficient: a fit with a
   term in the square of the state reads 0.480% at ss_cold, and single
   cycles leave residuals of 10 to 35 nA in the copy (up to 0.9% of the
   DAC's step in the copy), far above the fit's rms of 6.2 nA.
3. Storage capacitance. Memory capacitors 1.5 times larger read 1.010%,
   with a settling error of 0.0014%. The leak is therefore not set by
   charge injection into the capacitor, which would fall as 1/C.

A diagnostic run, not a fix, then lengthened both phases by 25 ns with the
same stimulus and fitted the leak in the same way: 0.675% at ss_cold and
0.073% at tt. A slow settling tail, which the settling row does not see
since its reference run stretches only phi1, therefore accounts for about
a quarter of the leak at ss_cold and more than half at tt; the rest at
ss_cold is static, and its cause is not yet found. The output conductance
of the memory and the conveyor's gain at -40 C are the next suspects.

The row stays in ``signoff/pending`` with its figure.

2.11 Run time of the whole-circuit bench
----------------------------------------

``convert`` simulates 15.2 us of the whole circuit with the sequencer in
d_cosim. A 40-cycle cut of it took 4 min 49 s of one core at tt with the
project's reltol of 1e-4 and 2 min 22 s with 1e-3. The bench keeps 1e-4,
since the first integrator's rows are judged to 0.25% and the same options
serve every bench. A whole ``convert`` run took 48 minutes at tt and
80 minutes at ss_cold in ``signoff sim`` with up to seven other runs
sharing the machine's eight cores, so the bench is allowed 150 minutes.
Section 3 gives the times of the sign-off run.

2.12 A measurement name that a saved node shadowed
--------------------------------------------------

Saving the supply node vddd, which the power figure needs, made the name
vddd in the control block a vector of node voltages rather than the
parameter, and the ready time's threshold failed to evaluate. The deck now
passes the logic supply to the control block as vlogic. Before that, the
deck had not saved the supply nodes at all, and the power figure failed
for want of v(vdda).

2.13 Decision time measured from the wrong clock
------------------------------------------------

The first in-loop decision time was taken from the fall of the external
phi2, and read 1.2 ns at tt against a 1.1 ns budget. The comparator
latches on p2, phi2 after the phase gate, which delays p1 alike by
0.63 ns, and the ``decision`` bench measures from p2. ``convert`` now
writes p2 with the bit, and the sign-off run reads 0.69 ns at tt.

2.14 A logic-only bench and the corner's VDDA
---------------------------------------------

``signoff sim`` refused ``wakeup``, whose deck runs the sequencer from
VDDD alone and never uses the corner's VDDA. The bench now carries two
project rows (``reset_cycles`` and ``first_kept_output``) whose reason says
so, which also puts its figures under judgement.

3 Run time of each bench
========================

The times below are from the sign-off run of ``.ci/run`` on the committed
design (schematic netlists): ``signoff run`` ran one ngspice thread a run
and eight runs at a time on the machine's eight cores (for its first 20
minutes one more whole-circuit run shared the machine). ngspice printed no
CPU time, so each figure is the wall time of one run, from the time its
deck was written to the last write of its log or of its measurement
script's output; with one thread a run and about as many runs as cores, that
is close to the run's CPU time, but it is not a CPU-time reading.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Bench
     - tt (min)
     - ss_cold (min)
     - ff_hot (min)
     - Remark
   * - convert
     - 41.9
     - 71.3
     - 40.7
     - tt at 1, 10 and 19 uA: 40.2, 41.7 and 40.1
   * - int1_step
     - 5.0
     - 11.1
     - 4.9
     - normal and stretched run
   * - offset
     - 1.6 to 2.4
     - -
     - -
     - 30 samples, 53.4 minutes in all
   * - decision
     - 2.3
     - 2.7
     - 2.3
     -
   * - int1_loop
     - 1.6
     - 3.2
     - 1.5
     -
   * - int2_loop
     - 1.6
     - 3.2
     - 1.5
     -
   * - input_loop
     - 0.5
     - 0.5
     - 0.5
     -
   * - powerdown
     - 0.2
     - 0.4
     - 0.2
     -
   * - wakeup
     - 0.1
     - 0.1
     - 0.1
     -
   * - bias_startup
     - under 0.1
     - under 0.1
     - under 0.1
     -

The plan budgets 8 minutes of one thread for ``convert``; the first cut
takes 42 minutes at tt and 71 minutes at ss_cold, five to nine times the
budget. The whole sign-off took 74 minutes. Section 2.11 gives what a
looser tolerance would save; the bench keeps the project's reltol of 1e-4
until a faster deck is shown to give the same figures.
