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

1.2 Virtual ground near 0.94 V
------------------------------

The conveyor's gate comes from a replica stack (``xmvr`` on ``xmvx``), which
puts x near 0.94 V at tt (0.98 V at ss_cold, 0.90 V at ff_hot). The level is
a compromise between the conveyor, whose drain is the sampling memory's gate
and which needs the memory's lowest gate voltage to stay above x by its
saturation voltage, and the holding memory, whose drain is x and which needs
x above its own saturation voltage at the top of its range. Section 2.16
gives both margins. The input stage's mirror outputs, the DAC outputs and
the first integrator's output copy all meet the integrators at that level.

1.3 Wake-up of the bias lines and the input stage
-------------------------------------------------

The plan budgets 1.0 us for the bias after the release. The gate lines
that carry the reference's filter (2 pF each, section 7.5) settle with a
time constant near 0.2 us at ss and 85 C, and the input stage's regulation
loop waits for its own 2 pF on vna. The reference's start-up therefore
kicks the core's large NMOS gate directly, and the input stage charges vna
with an 8 uA boost at wake-up. The bias at the consumers is within 1 % of
final 1.5 us after the release at every crossing of the supply and
temperature ranges (section 2.33).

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

2.9 The reference did not start on a supply ramp with pd low
-------------------------------------------------------------

With VDDA ramped from zero and pd held low throughout, the first trial of
the bench in 2.8 read no current in the first integrator: the reference had
not started. Its start-up leg was armed only in power-down, where pd_a
pulled the sense node low. With pd low during the ramp, the sense node
followed VDDA up through the junction and gate capacitance of ``xpsn`` and
``xpkk``, so the kick device never turned on. The same held when VDDA rose
before VDDD (the pd shifter's latch then settles at random) and after a VDDA
dip while converting. Section 2.17 gives the fix, so the interface no longer
constrains the power sequence.

2.10 The first integrator's leak at ss_cold
-------------------------------------------

This section records the first cut's three attempts. Section 2.16 found the
cause, and section 2.18 gives the figures of the direct measurement.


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

2.15 Truncation tolerance of the whole-circuit decks
----------------------------------------------------

Whenever a deck holds an XSPICE device, ngspice forces trtol to 1 on the
whole circuit, which made ``convert`` the longest run of the sign-off.
``set xtrtol`` in the control block sets the value used instead. Full-length
runs of the first cut's ``convert`` deck at 6 uA were repeated on the first
cut's netlists (``signoff sim`` at one corner, each on its own core with up
to nine other runs sharing the machine), against the figures of the same deck
with trtol forced to 1 in the sign-off run of the first cut:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Deck
     - ones, tt
     - ones, ss_cold
     - ready_us
     - bias_error_pct, tt / ss_cold
     - decide_max_ns, tt / ss_cold
     - time, tt / ss_cold (min)
   * - trtol 1 (first cut)
     - 86
     - 97
     - 2.3931
     - 3.4e-5 / 2.9e-4
     - 0.688 / 0.755
     - 41.9 / 71.3
   * - xtrtol 7
     - 86
     - 97
     - 2.3931
     - 3.38e-5 / 2.55e-4
     - 0.689 / 0.755
     - 22.7 / 38.2
   * - xtrtol 20
     - stopped
     - 97
     - 2.3931
     - - / 2.55e-4
     - - / 0.756
     - - / 43.5
   * - xtrtol 50
     - stopped
     - not run to its end
     - -
     - -
     - -
     - -

With xtrtol 20 and 50 the runs at 6 and 10 uA at tt stopped with "timestep
too small" in the photodiode model's junction (``d.xpd.dj``) at 2.3 to 13 us,
while the same decks at 1 and 19 uA finished (xtrtol 50 at 1 uA: 36 ones,
error 0.078 %, as with trtol 1). The photodiode's 20 ohm series resistance
against 1 pF of pad is a 20 ps time constant, which a loose truncation
tolerance does not follow. The decks therefore use xtrtol 7, the tolerance
of every deck without XSPICE devices, and its figures above agree with the
first cut's in every digit but the last of the bias error. The bias error
figures of the first cut read the DAC sink alone; section 3 gives the times
in the sign-off run. ``convert`` still takes more than the 20 minutes of
one thread at ss_cold that the plan allows it.

2.16 Conveyor headroom
----------------------

The first cut's conveyor in the first integrator was suspected to leave
saturation at ss_cold. A confirming run held each integrator alone in phi1
(bias from the real reference, the copy's drain at 1.0 V), latched copier b
at 70, 47.5 or 92.5 uA by a fall of phi2, and ramped the summing-node current
by 50 uA over 1 us. The memory currents were read from the devices, and the
leak a transfer is dI_b/dI_a. On the first cut's netlists the first
integrator's conveyor kept 0.077 V (tt), 0.115 V (ss_cold) and 0.054 V
(ff_hot) above its saturation voltage at 47.5 uA, and its leak a transfer was
at most 0.08 %. The hypothesis of a collapsing conveyor in the first
integrator was therefore refuted. The second integrator's conveyor, however,
fell 0.036 V (tt) and 0.053 V (ff_hot) below saturation at 16 uA, with a
leak a transfer of 0.4 to 3.8 %, and x2 moved by 13 to 25 mV over the
second integrator's range. The first cut's ``int1_step`` read the first
integrator through its copy, whose drain sits on x2, and fitted the leak to
closed-loop decisions, so x2's movement and copier b's unsettled tail were
both read as leak.

The fix lowers x in both integrators through the replica (``xmvx`` 3.5/2 um,
from 2/2 um), widens the second integrator's conveyor and its replica four
times (40/1 um, near weak inversion), and doubles the dump copier's memory
(8/2 um) for the 76 to 114 uA that it carries at tt in phi2. The margins
below are V_DS less the saturation voltage that the device model reports,
from a DC sweep with both copiers sampling, at the ends of each memory's
range (``signoff``'s headers at each corner, schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Device
     - Worst state
     - tt (V)
     - ss_cold (V)
     - ff_hot (V)
   * - INT1 conveyor
     - memory at 47.5 uA
     - 0.189
     - 0.206
     - 0.186
   * - INT1 holding memory
     - 92.5 uA
     - 0.266
     - 0.386
     - 0.169
   * - INT2 conveyor
     - memory at 16 uA
     - 0.109
     - 0.132
     - 0.120
   * - INT2 memory
     - 54 uA
     - 0.215
     - 0.348
     - 0.106
   * - dump conveyor
     - memory at 76 uA
     - 0.117
     - 0.145
     - 0.080
   * - dump memory
     - 114 uA (136 uA at ff_hot)
     - 0.394
     - 0.482
     - 0.268

The states are those of the plan at the typical reference, and they scale
with the reference at the other corners, so the table is conservative at
ss_cold and optimistic at ff_hot by up to 19 % of the swing. The first
integrator's leak a transfer with the new sizes is at most 0.06 % at tt and
0.025 % at ss_cold, and the second's at most 0.10 % at tt and 0.04 % at
ss_cold within its range. ``int1_loop`` and ``int2_loop`` read an overshoot
of at most 0.001 % and 0.25 % at the three corners (``signoff sim``).

2.17 Start-up from any state
----------------------------

A leaker (``xnlk``, 0.45/100 um, its gate on pd_b) now pulls the start-up
sense node low whenever the IP is not powered down, whatever the core does,
so the kick fires from the zero-current state after a ramp or a dip. It
draws 1.3 to 1.6 uA while the core runs, and nothing in power-down, where
``xpds`` holds the sense node low as before. ``xpsn`` now copies the whole
5 uA of its branch (4/4 um, from 1/4 um), so the running core outruns the
leaker at least 2.7 times at ss_cold and the kick stops. ``xnsn``, which
copied the core's own current down, is gone. The ``startup`` bench runs the
analog top from three states, and the project row ``startup_any_state``
judges every bias output 1.5 us after the supplies are back. With the first
cut's reference the same bench at tt (``signoff sim``, first integrator
extracted, other blocks schematic) left every bias output at zero in the
ramp case, while the pd case and the dip to 1.5 V recovered, since the core
kept running through that dip. With the leaker the worst error 1.5 us after
the supplies are back is 0.0089 % at tt and 0.0040 % at ff_hot, both in the
dip case.

In the last sign-off ``startup`` took 434, 445 and 426 s of analysis at
tt, ss_cold and ff_hot. At tt the ramp and pd cases took 25 s each and the
dip case 384 s, in which the 84 clock cycles from 0.3 us to the end of the
run gave 41 778 accepted and 13 844 rejected time points. The dip case now
starts the phases at 0.886 us instead of 0.3 us, on the same edge grid and
two periods before int_reset's release at 1 us is retimed. The dip, the
check 1.5 us after it and the end of the run are unchanged, and so are the
ramp and pd cases. The table gives the figures and Newton iterations of
``signoff sim signoff/modulator.toml startup --corner X`` (first integrator
extracted, other blocks schematic) for the last sign-off and for a trial
deck that also started the ramp and pd cases' phases beyond the end of the
run. A pulse source places a breakpoint at every edge even at zero
amplitude, so those two cases had carried the phases' edges all along.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Corner
     - ramp / pd / dip error (%), last sign-off, then trial
     - Iterations of ramp / pd / dip, last sign-off, then trial
     - Analysis (s), last sign-off, then trial
   * - tt
     - 0.00530 / 0.18361 / 0.00180, then 0.00527 / 0.18359 / 0.00180
     - 11 065 / 11 764 / 192 050, then 5 597 / 6 380 / 167 865
     - 434, then 459
   * - ss_cold
     - 0.03268 / 0.61102 / 0.00741, then 0.03253 / 0.61225 / 0.00742
     - 11 228 / 12 119 / 197 531, then 5 679 / 6 612 / 172 495
     - 445, then 435
   * - ff_hot
     - 0.00052 / 0.03946 / 0.00121, then 0.00052 / 0.03966 / 0.00121
     - 10 847 / 11 437 / 190 768, then 5 303 / 6 067 / 166 688
     - 426, then 401

The later phases move the dip case's figure by at most 0.00001 % at any
corner and take 13 % of its iterations away. Without the phases' edges the
ramp and pd cases take half their iterations, but pd_error_pct, which sets
the row, moved from 0.611 to 0.612 % at ss_cold and from 0.039 to 0.040 %
at ff_hot, so the committed deck keeps those two cases as they were. That
deck (``signoff sim signoff/modulator.toml startup --corner
tt,ss_cold,ff_hot``) read the sign-off's figures again, save dip_error_pct
at ss_cold, 0.00742 instead of 0.00741 %, in 190 694, 195 842 and 188 972
iterations, 11 % fewer, and 386, 407 and 406 s of analysis at tt, ss_cold
and ff_hot. A 5 ns maximum step in all three cases of the trial deck took
the iterations at tt to 163 666, but moved pd_error_pct at ss_cold to
0.617 % and dip_error_pct to 0.0079 %, and was not kept. The dip case's
remaining 72 cycles hold nine tenths of the iterations and are the ones
its check needs. The trial runs took 15 to 30 % longer per iteration than
the sign-off's, because their cores were shared with other work.

2.18 The first integrator's leak, measured directly and extracted
------------------------------------------------------------------

``int1_step`` now reads the leak from held states (section 2.16 and the
review table, F6). On the schematic at tt (``signoff sim --schematic``) it
reads -0.141 % and -0.134 % a cycle for the states near +15 and -15 uA, a
gain slightly above one, within the specification's 0.5 %, with a settling
error of 0.0046 %. An earlier form of the bench that read the memory
currents themselves gave -0.111 % and -0.100 % on the same netlists, so the
copy reads the state faithfully.

With the first integrator extracted from its first layout, the same bench
read 0.553 % at tt and 0.827 % at ff_hot in the CI run of the commit that
closed the review of the first cut, the same for both signs, so the loss was
linear in the state and came from the layout. Three changes followed.

1. Layout, storage nets apart. Copier b's memory units face the outer
   channels and copier a's the channel between the rows, so ga and gb never
   share a channel; vss tracks line every channel next to a row, a vss
   drop runs between the two drops of each memory switch, y rises on
   Metal4 between the storage gates, and yd rises left of capacitor A
   instead of beside the ga riser. Magic's extraction (the script of the
   sign-off's ``pex``, all nets labelled) gave, first layout against
   second: ga to gb 0.422 against 0.092 fF, ga to y 0.290 against 0.116,
   gb to y 0.409 against 0.129, ga to yd 0.925 against 0.106. ``int1_step``
   (``signoff sim``, extracted) then read 0.319 % at tt, 0.190 % at ss_cold
   and 0.582 % at ff_hot, still over the limit at ff_hot.

2. Where the rest came from. Hand-run decks of the leak runs alone (the
   states near +15 uA and near zero, light 10.0 uA, 50 cycles) on the
   second layout's extracted netlist at tt, each with one change, read:

   .. list-table::
      :header-rows: 1
      :widths: 60 20

      * - Extracted netlist at tt, 0.6 um switches
        - leak_plus, %
      * - as extracted
        - 0.312
      * - every parasitic capacitor removed
        - 0.033
      * - every capacitor on ga or gb removed
        - 0.197
      * - only y to ga and y to gb (0.245 fF) removed
        - 0.199
      * - y's other capacitors (about 9 fF: vss 3.8, x 2.2, vcn 1.9) removed
        - 0.099
      * - y's other capacitors halved
        - 0.202
      * - every capacitor on y removed
        - -0.016
      * - both phases twice as long (97.66 ns period)
        - 0.090
      * - memory switches and dummies 1.2 um wide
        - -0.041
      * - the dummies' source areas as drawn (0.204 um2, see below)
        - 0.312

   So most of the loss is tied to y: a third to y's coupling to the held
   gate (y moves to the other copier's gate voltage while that gate
   holds), and two thirds to the capacitance that y carries. That part
   goes with longer phases or a wider switch, which points to the copier's
   settling through the switch's resistance into 0.38 pF, slowed by y's
   capacitance. The settling row read 0.011 % in the same run; its
   reference run stretches the phases and compares the current at x, and
   why it does not see this part is not resolved.

3. Circuit, wider switches. The memory switches and their full-size
   dummies went from 0.6 to 1.2 um (about 5 k by hand instead of 10 k
   into 0.38 pF). ``int1_step`` (``signoff sim``, extracted, third layout,
   Sparse 1.3; section 2.22 gives the figures with KLU) reads -0.038 % at tt, -0.186 % at ss_cold and 0.312 % at ff_hot, the
   worse sign each, with settling errors of 0.024, 0.012 and 0.030 %.
   ``int1_leak`` is met at every corner and leaves ``signoff/pending``.

On the schematic the wider switches read -0.748 % at tt (a gain above one,
``signoff sim --schematic``), against -0.141 % with 0.6 um switches,
likely because the channel charge that the full-size dummies take back
doubles, while the schematic has none of y's parasitic capacitance to slow the settling. The
drawn block therefore meets the row only with the capacitance that its
layout adds to y (about 9 fF), and a change of the y routing must be followed by the extracted ``int1_step``
run. The schematic figure is not judged: the row names the drawn cell.

Magic's extraction also gives each dummy, whose source and drain are both
the storage net, the whole net's Metal1 area and perimeter as its source
junction (3.47 um2 and 43.9 um on ga, 4.05 um2 and 51.2 um on gb, against
0.204 um2 drawn). These are exactly the Metal1 area and perimeter that the
extraction file gives the net (138 768 and 8 776 in its units on ga), so the
dummy's second terminal takes the net's Metal1 class. Replacing these by the drawn areas changed the leak by less than 0.001 %
(table above), so the figures stand; the extraction is the sign-off's and
is not changed here.

2.19 Top of the span at the slow corner (unmet)
-----------------------------------------------

The DAC's levels follow the reference, so at ss_cold, where the reference
reads 8.53 uA (``bias_startup``), the DAC's top level is about 19.2 uA and a
20 uA input cannot be balanced. Holding 20 uA within 95 % of the loop's range
needs (20 + 2.5 r) / (25 r) <= 0.95, a reference at least 0.941 of nominal.
The project row ``span_top`` runs ``convert`` at 20 uA at every corner
(``make span_top``). It runs outside CI, because a whole-circuit run at
ss_cold took more than an hour there with Sparse 1.3 (section 3). A
sign-off run with the row in it, on the first layout, read a ones fraction
of 0.898 at tt and 0.770 at ff_hot, against 0.95. On the final design
(``signoff sim`` of ``convert`` at 20 uA, three corners, first integrator
extracted, KLU, section 2.22) it reads 0.895 at tt and 0.770 at ff_hot,
and 1.000 at ss_cold: all 256 outputs after ready are ones and the bit
never changes, so that run has no decision time. ``convert.py`` first
refused such a run outright ("the bit never changed after ready") and
printed no code at all; it now prints the code and leaves only
``decide_max_ns`` unprinted, so the decision row reads as not measured and
the ones fraction stands (two tests cover it). In that run one bias output
also moved by 2.75 % between 1.5 us after the release and the end: the
drop across the second integrator's copier source (vdda less ``sja``),
whose integrator runs into its rail; the other six moved by less than
0.01 %. The ``bias_startup`` row is judged at 6 uA, where the loop is in
range. The
specification allows no trim and the span is never narrowed, so three
references were weighed:

1. The present weak-inversion beta-multiplier on rsil, I = n U_T ln K / R,
   whose +3100 ppm/K cancels the PTAT slope: -14.7 % at ss_cold and +18.9 %
   at ff_hot (``bias_startup``, schematic), set by rsil's sheet spread of
   +-14 %.
2. The same core on rppd: its sheet spread is +-10 %, still beyond 5.9 %,
   and its +170 ppm/K leaves the PTAT slope uncancelled. Simulated with
   ``xrc`` as rppd 0.5/21.02 um, sized for 10.02 uA at tt (``signoff sim``
   of ``bias_startup`` on a copy of the bias with that one change, not
   committed), the reference read 6.98 uA at ss_cold (-30.2 %) and
   13.38 uA at ff_hot (+33.6 %), twice the spread of the rsil core.
3. A switched-capacitor resistor, 1/(f C), on a MIM capacitor (analysis,
   not simulated): the capacitor spreads by +-10 %, again beyond 5.9 %, and
   like rppd it leaves the PTAT slope uncancelled (about -22 % at -40 C
   from n U_T alone).

No element of the kit spreads by less than 10 %, so the row stays listed in
``signoff/pending`` with its figure.

2.20 DAC settling into the real loads (open)
--------------------------------------------

The ``decision`` bench still steers the DAC into an ideal 1.0 V node and
drives the comparator from a PWL current (review table, F14). A trial deck
(not committed) wired the loop as the analog top: input stage, both
integrators, comparator on the second integrator's copy and DAC into the
summing nodes and the dump copier, with two more DACs held at each code
whose leads follow the real leads through unity-gain sources, so that each
output's settled level at its present lead voltage is known. Run at tt with
``signoff sim``, it read 1.5 to 4.6 ns from the fall of p2 to 0.1 % of the
held copy's current, and 1.9 to 2.4 ns in cycles where the bit did not
change at all. The leads move when p1 rises 1 ns after p2 falls and the
integrators switch, and the DAC's outputs then need another 0.9 to 1.4 ns
to come within 0.1 % of the held copies, so with real loads the 0.1 % criterion of ``decision_time``
measures the leads' step as well as the decision. Its light, set from a
linear model of the loop, also gave 0.05 to 5.5 uA at the comparator
instead of the intended 0.5 uA. What the first integrator needs is the
charge that the DAC delivers in its phase, not the current at one instant,
so the row's criterion has to be restated for real loads before the bench
is rebuilt. Until then ``decision_real_loads`` stays in
``signoff/pending`` and ``decision`` keeps its stand-in loads.

Section 2.30 gives that criterion. A copier holds the current at the
instant its switch opens, so the DAC's output into the real loads is judged
by the current that copier a samples at the end of phi1, which
``int1_step`` now reads after a step of the DAC's bit from a latch. There
the DAC's output moved by 0.5 nA over a stretched phase in the diagnostic
run of that section (schematic, ss_cold), 0.002 %
of the step, so ``decision_real_loads`` has left the list, and
``decision`` keeps its stand-in loads for the comparator's own timing.

2.21 The offset bench's bit from a comparator latch
---------------------------------------------------

``offset`` drove the DAC's bit and bit_b from ideal complementary sources
with 0.2 ns edges, switched 0.2 ns after the external phi2 fell, which is
earlier than the loop's latch, whose bit follows p2 by about 0.7 ns (review
table, F14). The bench now sets the one-in-ten code with a comparator of its
own whose latch drives the DAC as in the loop. Its input is forced to
+-5 uA, twelve times the sigma of the threshold in section 5, so the code
is the same in every mismatch sample, and an ideal 10 uA sink stands in for
its bias output. Hand-run at tt without mismatch on the netlists of
``signoff sim`` (first integrator extracted), the reading at zero input moved
from -0.150 % of span with the ideal drive to -0.193 % with the latch. Over
the 30 fixed-seed samples (``signoff sim``, the latch's deck) it reads
-1.19 to 0.82 % as mean less and plus 3 sigma, against the +-2 % limit. The
extra comparator shifts the order of the mismatch draws, so these samples
are not the same draws as those of the ideal-drive bench, and the two sets
are compared only by their spread.

2.22 Sparse 1.3 and KLU in the long decks
-----------------------------------------

Runs at ss_cold took two to seven times as long as at tt, and not for want
of time points (section 3). In the sign-off run of the commit that widened
the first integrator's memory switches, ``convert`` at 6 uA iterated
769 676 times at ss_cold against 759 047 at tt, yet its transient analysis
took 4 788 s against 2 110 s: Sparse 1.3 spent 2 756 s factoring at ss_cold
against 245 s at tt (``rusage`` of those runs). KLU had been set aside
because it failed the operating point of ``decision`` at ss_cold. With KLU
in every deck (``signoff sim`` of the block benches at ss_cold) it still
does, with a singular matrix at an internal node of a comparator device,
and ``comparator_reset`` stalled (stopped after 10 minutes, against about
4 with Sparse); the other block benches ran to their end. In the
whole-circuit decks KLU works. The first 56 cycles of ``convert`` at 6 uA,
hand-run on that sign-off run's netlists (first integrator extracted, the
other blocks schematic) with one thread each:

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 14 24 12 12

   * - Solver
     - Corner
     - Analysis (s)
     - Factor (s)
     - Decisions
     - ready_us
     - power_mw
   * - Sparse 1.3
     - ss_cold
     - 1 765
     - 984
     - 55
     - 2.39311
     - 1.66362
   * - KLU
     - ss_cold
     - 659
     - 49
     - the same 55
     - 2.39311
     - 1.66363
   * - KLU
     - tt
     - 652
     - 49
     - 55
     - 2.39308
     - 2.16243

The full-length runs agree as well. ``convert`` at 6 uA in the sign-off
runs of ``.ci/run`` before (Sparse 1.3) and after (KLU) the change, on the
same netlists:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 18 20

   * - Corner
     - ones, Sparse / KLU
     - ready_us
     - bias_error_pct, Sparse / KLU
     - decide_max_ns, Sparse / KLU
     - time, Sparse / KLU (min)
   * - tt
     - 87 / 87
     - 2.39308, both
     - 0.00406 / 0.00410
     - 0.6908 / 0.6908
     - 35.2 / 30.9
   * - ss_cold
     - 97 / 97
     - 2.39311, both
     - 0.00337 / 0.00337
     - 0.7564 / 0.7564
     - 79.9 / 30.0
   * - ff_hot
     - 77 / 77
     - 2.39302, both
     - 0.00284 / 0.00284
     - 0.6442 / 0.6442
     - 35.5 / 29.6

The runs at 1, 10 and 19 uA at tt kept their 36, 128 and 219 ones. The
ones agree exactly, well within the one in 256 allowed, and the decision
time is the same to four digits.

``convert``, ``overload`` and ``int1_step`` therefore set ``.option klu``
in the deck, and every other bench keeps Sparse; ``startup`` gains little
(18 minutes at ss_cold with KLU against 20.5 with Sparse). Section 2.24
moves five more benches to KLU on later runs. ``int1_step``
with KLU (``signoff sim``, first integrator extracted) against the same
bench with Sparse in the sign-off run, settling and leak in %:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - KLU
     - Sparse 1.3
     - Time, KLU against Sparse (min)
   * - tt
     - 0.0237 / -0.0347
     - 0.024 / -0.038
     - 18 against 16, on a busier machine
   * - ss_cold
     - 0.0088 / -0.201
     - 0.012 / -0.186
     - 8 against 59
   * - ff_hot
     - 0.0294 / 0.312
     - 0.030 / 0.312
     - 18 against 15, on a busier machine

The leak at ss_cold moves by 0.015 % of the state a cycle, about 2 nA on a
15 uA state, the size of reltol 1e-4 on the copiers' currents. The same
deck hand-run with KLU at reltol 1e-5 on the netlists of the KLU run took
35 minutes and read 0.0104 / -0.186, Sparse's figures at 1e-4, so KLU's
run at 1e-4 carries about 0.015 % of numerical error in the leak at
ss_cold. That is 3 % of the row's 0.5 % limit, and the bench keeps 1e-4.

2.23 Recovery from an overload
------------------------------

``overload`` runs the loop without the sequencer: reset, 16 + 128 cycles
at 10 uA (the un-overloaded reference), 300 cycles at 30 uA, and back to
10 uA. The stated recovery time is 32 cycles (1.56 us); the mean of the
128 outputs after it is compared with the reference. On the final design
(``signoff sim`` of ``overload`` at three corners, first integrator
extracted, KLU), it reads 0.977 % of span at tt, ss_cold and ff_hot,
against 1 %. A window of 128 outputs resolves 25 uA / 128, which is
0.977 % of span, so each corner differs from its reference by one output
in 128, and two would fail. Sliding the window, every window that starts
10 or more cycles after the light's return is within 1 % at tt, 6 or more
at ss_cold and 2 or more at ff_hot. The row runs outside
CI (``make overload``, about an hour a corner) and stands in
``signoff/pending`` with these figures.

2.24 Run time of the sign-off
-----------------------------

The sign-off must fit 250 CPU-minutes of analysis with the model and its
characterisation added, with no run over 20 minutes, so that a machine
twice as slow still ends inside CI's 120 minutes (review of the corners
and layout, G1). Every deck now prints
``rusage all`` at the end of its control block and before every
``reset``, because ngspice's ``reset`` builds a new circuit whose counters
start from zero. ``make times`` adds up the analysis time of every run of
the last sign-off (``bench/run_times.py``) and fails when a run is over
20 minutes or the whole is over 250. The figures below are the
``Total analysis time`` of each run, from ``signoff sim`` at one corner with
the first integrator extracted and every other block on its schematic,
with four such runs and the other work of the machine sharing its eight
cores. Times of runs that did not share the machine alike differ by 10 %
or more, so a lever is judged by its time points as well.

``convert`` at 6 uA and tt on the committed deck took 1 623 s of analysis,
1 364 s of it matrix load (device evaluation), with 158 282 accepted and
58 217 rejected time points and 759 234 Newton iterations, the same counts
as in the clean-clone run of the review of the corners and layout. Its
figures are those of the sign-off: 87 ones, ready_us 2.3931,
bias_error_pct 0.00410, decide_max_ns 0.6908, error_pct 0.02 and
power_mw 2.16.

Where the steps go was read from a 46-cycle cut of ``convert`` at tt that
stops every 0.5 ns over cycles 36 to 45 and prints the counts. Each stop
adds a breakpoint, which caps the step between the clock edges, so the cut
shows only where the rejected points lie. Of its 1 756 rejected points,
98 % fall within 2 ns of the three phase edges (phi1 rising, phi1
falling with phi2 rising, phi2 falling), where the phase gate, the
switches and the comparator's latch switch, and almost none between them.
The clk edges that the d_cosim bridges carry add accepted points but no
rejected ones. The following cuts of ``convert`` at tt and 6 uA were each
run with one change to the deck:

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 16 14 12

   * - Change
     - Cycles
     - Accepted / rejected
     - Decisions
     - power_mw
     - Analysis (s)
   * - none (1e-4, chgtol 1e-14)
     - 60
     - 29 713 / 10 638
     - reference, 59
     - 2.1609
     - 404
   * - reltol 1e-3
     - 60
     - 14 099 / 3 560
     - the same 59
     - 2.1622
     - 166
   * - reltol 3e-4
     - 60
     - 20 581 / 6 586
     - the same 59
     - 2.1618
     - 243
   * - chgtol 1e-13
     - 60
     - 16 534 / 4 285
     - the same 59
     - 2.1623
     - 250
   * - chgtol 1e-12
     - 60
     - 10 255 / 2 024
     - the same 59
     - 2.1695
     - 138
   * - reltol 3e-4, chgtol 1e-13
     - 60
     - 12 407 / 2 542
     - same ones, order differs from decision 51
     - 2.1594
     - 141
   * - reltol 1e-3, chgtol 1e-13
     - 60
     - 9 781 / 1 494
     - the same 59
     - 2.1704
     - 122
   * - photodiode junction as a linear 5 pF capacitor
     - 40
     - 20 747 / 6 688
     - the same 39
     - -
     - 188, against 201

The junction of the photodiode model does not set the step at reltol 1e-4,
since a linear capacitor in its place changes the counts by 0.1 %. The step
at the edges is held by the charge tolerance of small charges: raising
chgtol from 1e-14 to 1e-13 C, the floor below which a charge is judged
absolutely, removes 44 % of the accepted and 60 % of the rejected points.
Every one of these levers, however, stopped full-length runs with
"timestep too small". Where ngspice recorded a cause, it named the
photodiode model's junction (``d.xpd.dj``) as the element that failed to
converge. Runs that were stopped by hand once their lever had failed at
another corner are left out:

.. list-table::
   :header-rows: 1
   :widths: 26 18 40 16

   * - Options beside KLU
     - Case
     - Result
     - Analysis (s)
   * - reltol 1e-3
     - tt, 6 uA
     - stopped at 5.39 us
     - 245
   * - reltol 1e-3
     - ss_cold, 6 uA
     - stopped at 5.78 us
     - 236
   * - reltol 1e-3
     - ff_hot, 6 uA
     - 77 ones, bias_error_pct 0.00297, decide_max_ns 0.6491, error_pct 4.90
     - 772
   * - reltol 1e-3
     - tt, 1 uA
     - 36 ones, error_pct 0.08, power_mw 2.14
     - 791
   * - reltol 1e-3
     - tt, 10 uA
     - stopped at 2.96 us
     - 132
   * - reltol 1e-3
     - tt, 19 uA
     - 220 ones, error_pct 0.08, power_mw 2.18
     - 791
   * - reltol 1e-3, itl4 40
     - tt and ss_cold, 115-cycle cuts
     - stopped at 5.39 and 5.78 us, as without itl4
     - 274, 271
   * - reltol 3e-4
     - tt and ss_cold, 115-cycle cuts
     - finished
     - 425, 424
   * - reltol 3e-4
     - ss_cold, 6 uA
     - stopped at 8.23 us
     - -
   * - chgtol 1e-13
     - tt, 6 uA
     - stopped at 11.89 us
     - 810
   * - chgtol 1e-13
     - ss_cold, 6 uA
     - 97 ones, bias_error_pct 0.00605, decide_max_ns 0.7605, error_pct 4.86
     - 1 008
   * - reltol 3e-4, chgtol 1e-13
     - tt, 6 uA
     - 88 ones, bias_error_pct 0.00275, decide_max_ns 0.6997, error_pct 0.47
     - 702
   * - reltol 3e-4, chgtol 1e-13
     - ss_cold, 6 uA
     - stopped at 7.40 us
     - -
   * - reltol 3e-4, chgtol 1e-13
     - ff_hot, 6 uA
     - 76 ones, bias_error_pct 0.00422, decide_max_ns 0.6550, error_pct 5.39
     - 708
   * - reltol 3e-4, chgtol 1e-13
     - tt, 1 uA
     - stopped at 2.41 us
     - -

Where a run finished, its ones stay within one of the sign-off's, but
bias_error_pct moves by up to 80 % of its value (0.00605 against 0.00337
at ss_cold) and decide_max_ns in its third digit. ``convert`` therefore
keeps the project's reltol of 1e-4, the default chgtol and KLU, and still
takes about 27 minutes of analysis a run. Why Newton fails at the
photodiode's junction once the step has shrunk was not found. The model is
the bench's own, so a deck with a looser step control starts there, and
not in the circuit.

KLU, kept where it gives the same figures. ``input_loop``, ``int1_loop``,
``int2_loop``, ``startup`` and ``offset`` now set ``.option klu``. At
ss_cold Sparse 1.3 spent 60 % of these benches' analysis factoring. The
figures with KLU against Sparse (``signoff sim``, each pair run side by
side):

.. list-table::
   :header-rows: 1
   :widths: 18 12 36 34

   * - Bench
     - Corner
     - Figures, Sparse / KLU
     - Analysis, Sparse / KLU (s)
   * - input_loop
     - tt
     - overshoot_pct 7.5428 / 7.5425
     - 208 / 183
   * - input_loop
     - ss_cold
     - overshoot_pct 4.2621 / 4.2618
     - 716 / 162
   * - input_loop
     - ff_hot
     - overshoot_pct 9.2620 / 9.2624
     - 202 / 189
   * - int1_loop
     - tt
     - overshoot_pct 0 / 0
     - 96 / 90
   * - int1_loop
     - ss_cold
     - overshoot_pct 0.0001 / 0
     - 351 / 71
   * - int1_loop
     - ff_hot
     - overshoot_pct 0 / 0
     - 77 / 72
   * - int2_loop
     - tt
     - overshoot_pct 0.1034 / 0.1034
     - 86 / 78
   * - int2_loop
     - ss_cold
     - overshoot_pct 0 / 0
     - 340 / 70
   * - int2_loop
     - ff_hot
     - overshoot_pct 0.2387 / 0.2390
     - 90 / 82
   * - startup
     - tt
     - startup_error_pct 0.0084 / 0.0084
     - 466 / 381
   * - startup
     - ss_cold
     - startup_error_pct 0.00369 / 0.00368
     - 1 390 / 438
   * - startup
     - ff_hot
     - startup_error_pct 0.00635 / 0.00635
     - 492 / 510

The loop gains, poles and other AC figures of ``input_loop`` agree in every
printed digit. Its offset1_na, which no row reads, moves by 0.4 nA at
ff_hot. KLU still fails the operating point of ``decision`` at
ss_cold and stalled ``comparator_reset`` there (not finished after 12
minutes, against 5 with Sparse), so both keep Sparse.

A shorter ``startup``, with the dip case's reset released at 0.6 us and the
dip at 0.8 us in place of 1 and 1.2 us, saved 8 % of the time points but
read 0.0065 / 0.0156 / 0.0080 % at tt / ss_cold / ff_hot in place of
0.0084 / 0.0037 / 0.0064 %. The reference has had less time before the
dip, and the change was not kept.

A larger maximum step in ``decision``, whose ``tran 10p`` holds every step
to 10 ps, cut its run from 186 s to 65 s (50 ps) and 44 s (200 ps) at tt but
moved dac_settle_ns from 1.2892 to 1.2574 and 1.4761, so the bench keeps
10 ps.

``offset``. Three samples of each deck (``signoff sim --samples 3`` at tt),
offset_pct of samples 1 to 3 and the analysis time of each:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Deck
     - offset_pct (%)
     - Analysis (s)
   * - committed, Sparse, cycles 4 to 24
     - -0.1162, 0.0692, 0.1526
     - 231, 244, 170
   * - KLU
     - -0.1162, 0.0692, 0.1528
     - 166, 133, 142
   * - reltol 1e-3
     - -0.1451, 0.0653, 0.1092
     - 78, 70, 70
   * - cycles 4 to 14, run ended at 1.24 us
     - -0.1112, 0.0684, 0.1541
     - 103, 105, 117

The first 0.5 us before the first phase, where the supply ramps and the
reference starts, took 10 s of the 105 s of a sample, so an earlier first
phase would save under a tenth and was not tried.

The 30 samples of the KLU deck (``signoff sim`` of ``offset`` at tt, two
runs at a time) read a mean of -0.19 % and 3 sigma of 1.00 % of span,
-1.19 to 0.82 % as mean less and plus 3 sigma, the figures of the last
sign-off, in 4 959 s of analysis (165 s a sample on a busier machine than
the three side-by-side samples above). Read over cycles 4 to 14 alone, the
same 30 runs give -0.17 % and 0.99 %, and the shortened deck on KLU gave
exactly those figures in 3 298 s. The mean moves by 0.012 % of span, so the bench
keeps its 20 cycles and takes KLU only. reltol 1e-3 moves single samples by
up to 0.04 % and was not kept.

2.25 A shunt across the photodiode, and reltol 1e-3 in convert
--------------------------------------------------------------

Every looser tolerance of section 2.24 stopped full-length ``convert`` runs
in the photodiode model's junction, a node that only the reverse-biased
diode, the photocurrent and the 20 ohm series resistor touch. A real
monitor photodiode has a shunt resistance as well, and the model now has
10 Gohm across the junction, 0.1 nA at its 1 V of reverse bias beside the
1 nA of dark current. With the shunt, 115-cycle cuts of ``convert`` at
reltol 1e-3 ran past the times at which the runs without it had stopped
(5.39 us at tt and 5.78 us at ss_cold), and the full-length runs finished
at every point. ``convert`` therefore sets ``.option reltol=1e-3`` after
signoff's options.

The full-length runs with the shunt and reltol 1e-3 (``signoff sim`` of
``convert`` on a copy of the design of section 7.5, first integrator
extracted) are compared in the following table with the sign-off run of
the same design without them (``signoff run`` on a clean clone; both ran
at the same time on the machine's eight cores, with up to six more runs
sharing them).

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 18 18 20

   * - Point
     - ones, 1e-4 / 1e-3
     - ready_us
     - bias_error_pct
     - decide_max_ns
     - analysis (s), 1e-4 / 1e-3
   * - tt, 6 uA
     - 87 / 87
     - 2.39308, both
     - 0.1855 / 0.1850
     - 0.6907 / 0.6949
     - 3 347 / 1 693
   * - ss_cold, 6 uA
     - 97 / 96
     - 2.39311, both
     - 0.6208 / 0.6204
     - 0.7567 / 0.7595
     - 3 493 / 1 592
   * - ff_hot, 6 uA
     - 76 / 77
     - 2.39307, both
     - 0.0400 / 0.0392
     - 0.6442 / 0.6491
     - 3 403 / 1 732
   * - tt, 1 uA
     - 35 / 35
     - 2.39308, both
     - 0.1855 / 0.1849
     - 0.6906 / 0.6948
     - 3 172 / 1 478
   * - tt, 10 uA
     - 128 / 128
     - 2.39308, both
     - 0.1829 / 0.1823
     - 0.6908 / 0.6949
     - 3 401 / 1 609

power_mw at tt read 2.1590 / 2.1606, 2.1386 / 2.1402 and 2.1708 / 2.1731 at
6, 1 and 10 uA. The run at 19 uA read 221 ones with reltol 1e-3 (219 and
220 in earlier runs at 1e-4). The ones agree within one in 256, the
wake-up to the digit, and the other figures to the digits that their rows
judge. Accepted time points fell from 158 587 to 73 726 at tt, and the
analysis time by a factor of 2.0 to 2.2. The other benches keep signoff's
reltol of 1e-4.

Section 2.27 withdraws reltol 1e-3, which stopped runs of the sign-off
that followed.

2.26 The offset bench read the input stage's start-up
------------------------------------------------------

Every run of this section simulated the first integrator extracted and the
other blocks on their schematics.

With the input filter and the 2 pF on vna of section 7.5, ``offset`` read
6.4 to 10.7 % of span (mean less and plus 3 sigma, 30 samples at tt, the
sign-off run of ``.ci/run`` on the design of that section), every sample
between 6.9 and 9.7 %. The deck released pd 0.3 us before the first phase
and read the first integrator's drift over cycles 4 to 24. The 2 pF on vna
charges from the 2 uA of ``xpab``, and the output filter follows mi with
100 ns, so the input stage's outputs were still moving over the whole
window, and their movement was read as offset. In a conversion the
integrators leave reset on the 32nd clock edge (1.56 us after the release)
and the first kept output comes 17 cycles later.

The deck now releases pd 1.4 us before the first phase, so the integrators
leave reset 1.5 us after the release, and ``bench/offset.py`` reads one
pattern of ten cycles from cycle 14, since the first pattern after reset
still carried a transient of about 100 ns (the steps of the copy fell from
0.62 to 0.43 uA a cycle over it). On four samples at tt (``signoff sim
--samples 4``, schematic input stage) the reading of cycles 14 to 24 and
that of cycles 24 to 34 differ by 0.05 to 0.09 % of span, and the four
read -0.65 to 0.22 %. One pattern instead of two keeps the deck at 25
cycles after the first phase. In the sign-off run of section 3 the 30
samples read -0.18 % of span with 3 sigma of 1.68 % (-1.86 to 1.51 %),
against +-2 %, in 162 to 251 s of analysis a sample.

Both benches now wait out the input stage's slow start instead of the
start being made faster. In a conversion the integrators leave reset
1.56 us after the release, and only the conversion and agreement rows,
which are met, judge whether the first kept outputs carry what is left of
it. Charging vna faster at wake-up, which would shorten both decks, was
not tried.

The same start-up reached ``int1_step``'s leak fit, which began at cycle
6. Its runs at different photocurrents differ in the filter's settling, so
the fit read 0.274, 0.438 and 0.203 % a cycle at tt, ss_cold and ff_hot in
that sign-off run. The fit now begins at cycle 26 and the deck runs 68
cycles instead of 50. ``signoff sim`` of ``int1_step`` (first integrator
extracted, the input stage of section 2.28) then read a leak of 0.068,
0.128 and 0.246 % and a settling error of 0.0092, 0.0095 and 0.0046 %.

The offset deck's run time was then taken apart with ``rusage`` printed at
the first phase and at the end of the run (``signoff sim
signoff/modulator.toml offset --corner tt --samples 2``, first integrator
extracted, other blocks schematic, on cores shared with other work). Of
sample 1's 207 s of analysis, 23 s went to the 1.6 us before the first
phase, where the 0.5 ns maximum step set its 3 329 time points. The 25
cycles of the phases took the rest, about 540 accepted points a cycle, of
which some 440 lie within 2 ns of the three phase edges. The reading cannot
start earlier. Read from the last sign-off's own samples one cycle earlier
(cycles 13 to 23), the figures move by up to 0.047 % of span, and four
cycles earlier by up to 0.29 %, because the copy still settles from the
release of reset with a time constant of about three cycles.

The following trials changed the deck's step control only. Each ran
samples 1 and 2 (``signoff sim ... --samples 2``, same netlists), which the
last sign-off read as 0.3054 and -0.2883 % in 72 619 and 71 722 Newton
iterations. "End cut" ends the run 0.5 ns after the last reading instead of
0.7 cycles later.

.. list-table::
   :header-rows: 1
   :widths: 40 22 20 18

   * - Change
     - offset_pct, samples 1 / 2 (%)
     - Iterations
     - Analysis (s)
   * - none, ``rusage`` also at the first phase
     - 0.3051 / -0.2877
     - 72 525 / 71 729
     - 207 / 212
   * - 5 ns maximum step
     - 0.3113 / -0.2864
     - 63 745 / 62 894
     - 202 / 210
   * - trtol 20
     - 0.2907 / not run
     - 54 579
     - 147
   * - chgtol 1e-13
     - 0.3171 / -0.2935
     - 42 932 / 42 625
     - 121 / 115
   * - chgtol 1e-13, 5 ns maximum step, end cut
     - 0.3362 / -0.2825
     - 32 517 / 31 715
     - 94 / 87
   * - chgtol 1e-13, 1 ns maximum step, end cut
     - stopped at 1.73 us / -0.2972
     - 19 090 / 35 458
     - 25 / 97
   * - trtol 20, 5 ns maximum step, end cut
     - 0.3133 / -0.2994
     - 43 466 / 42 387
     - 117 / 127

Sample 1 with chgtol 1e-13 and a 1 ns maximum step stopped with "timestep
too small" at the photodiode's junction, as ``convert`` did with the same
charge tolerance (section 2.24). The deck with trtol 20, the 5 ns maximum
step and the end cut was run on all 30 samples (``signoff sim
signoff/modulator.toml offset --corner tt --samples 30``). It took 42 300
to 43 500 iterations a sample against 71 500 to 73 200, 40 % fewer, and
its 29 finished samples read within 0.045 % of span of the sign-off's and
0.016 % lower on average. Sample 21, however, stopped at 2.56 us with
"timestep too small" at pd_a, so neither tolerance was kept.

The same 30 samples were then run with the sign-off's tolerances and only
the 5 ns maximum step and the end cut. Samples 1 to 10 read within
0.0062 % of span of the sign-off's in 60 400 to 62 100 iterations, 15 %
fewer, with the wake-up in about 710 time points. Sample 12, however,
stopped at 34 ns, on the supply ramp, with "timestep too small" at pd_a,
and the run was ended there. ngspice stops when the step falls below
1e-11 of the maximum step, which is 5e-20 s for 5 ns against 5e-21 s for
0.5 ns, and both stops above gave up at a step of 6.25e-21 s.

The deck therefore keeps the 0.5 ns maximum step and the sign-off's
tolerances, and takes only the end cut. Samples 1 and 2 (``signoff sim
signoff/modulator.toml offset --corner tt --samples 2``) wrote the same
time points and values as in the sign-off up to the last reading, read
0.3054 and -0.2883 % again, and took 70 245 and 69 362 iterations, 3 %
fewer. The 25 cycles of the phases, which the reading needs, hold nine
tenths of the bench's time, and the step at their edges is set by the
tolerances that the sign-off fixes.

2.27 reltol 1e-3 withdrawn from convert
---------------------------------------

Every run of this section simulated the first integrator extracted and the
other blocks on their schematics.

The sign-off run of ``.ci/run`` on the design of section 2.25 stopped
every ``convert`` run at 6 uA and the run at 10 uA with "timestep too
small" between 6.3 and 6.6 us, although the runs of section 2.25 had
finished. Those runs differed from it only in the order of two lines of
the photodiode model. A diode's charge enters its own convergence test as
a current, so the junction's capacitance moved out of the diode into a
linear capacitor of 5.4 pF, the 8 pF junction (m 0.5, vj 0.6) at the 0.7 V
of reverse bias that ``input_loop`` reads at ff_hot (0.80 V and 5.2 pF at
tt, 0.90 V and 5.1 pF at ss_cold). The signal moves that bias by
millivolts, and the diode still clamps the junction in power-down, when
the light has nowhere else to go. ``signoff sim`` of ``convert`` at tt,
6 uA, then ran to its end in 778 s of analysis with the figures of section
2.25 (87 ones, ready_us 2.39308, bias_error_pct 0.1847, power_mw 2.1607).

The sign-off run of ``.ci/run`` on the next commit, which added the input
stage of section 2.28, still stopped four of the six runs: at tt and 6 uA
at 14.09 us with the diode named as the trouble, at ff_hot at 0.66 us,
and at tt with 1 and 19 uA at 6.17 and 13.40 us with no element named.
The points at which reltol 1e-3 fails move with any change of the
netlist, so the sign-off cannot rely on it, and ``convert`` runs at
signoff's reltol of 1e-4 again. The linear capacitor and the shunt stay,
since every figure of this design was read with them. ``signoff sim`` of
``convert`` at reltol 1e-4 on this design (six runs at a time with the
end of that sign-off on the machine's eight cores) ran every point to its
end in 2 300 to 2 427 s of analysis, with 154 000 to 160 700 accepted
points, and read the figures below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 18 18 18

   * - Point
     - ones
     - ready_us
     - bias_error_pct
     - power_mw
     - decide_max_ns
   * - tt, 6 uA
     - 86
     - 2.39308
     - 0.1854
     - 2.1577
     - 0.6908
   * - ss_cold, 6 uA
     - 95
     - 2.39311
     - 0.6211
     - 1.6609
     - 0.7565
   * - ff_hot, 6 uA
     - 77
     - 2.39307
     - 0.0391
     - 2.7988
     - 0.6442
   * - tt, 1 uA
     - 36
     - 2.39308
     - 0.1847
     - 2.1381
     - 0.6906
   * - tt, 10 uA
     - 128
     - 2.39308
     - 0.1848
     - 2.1692
     - 0.6908
   * - tt, 19 uA
     - 219
     - 2.39308
     - 0.1831
     - 2.1718
     - 0.6911

chgtol 1e-13, which in the cuts of section 2.24 had removed 44 % of the
accepted points, was tried again on the present photodiode model (the
junction's capacitance linear, the shunt in place) and the design with the
enlarged reference of section 2.31 (``signoff sim`` of ``convert`` at the
three corners and its points at tt, two runs at a time). Four of the six
runs stopped with "timestep too small": at tt and 6 uA at 2.32 us with no
element named, and at ss_cold at 6.13 us, at ff_hot at 7.59 us and at tt
and 10 uA at 6.03 us with the photodiode's diode named. The other two were
stopped by hand. ``convert`` keeps the default chgtol.

2.28 The input loop's damping
-----------------------------

Every run of this section simulated the first integrator extracted and the
other blocks on their schematics.

``input_loop`` reads the regulation loop at the mirror's input side,
ahead of the output filter, where it read 11.1, 7.3 and 12.3 % of
overshoot at tt, ss_cold and ff_hot against 10 % (sign-off run of
``.ci/run`` on the design of section 7.5). The loop has two poles, the
input node's (the photodiode's capacitance against the common-gate
device's transconductance) and vg's, and vg's is the higher. 40 fF more
on vg took the overshoot at ff_hot to 33.9 %. The common-gate device's
source resistor ``xrcg`` now has 20 kohm instead of 10 kohm, which lowers
the input node's pole further below vg's, most at the top of the span.
``signoff sim`` of ``input_loop`` then read 3.1, 1.7 and 5.5 %
(photodiode junction as in section 2.27), a margin of 45 % at ff_hot.
The resistor takes 0.24 V more headroom at 24 uA, and vg at 20 uA sat at
1.11, 0.57 and 1.64 V. ``input_tone`` read -72.2, -69.4 and -73.6 dBc, and
the model's SNDR 54.99, 55.21 and 54.14 dB (``signoff sim``, same design).

2.29 The first integrator's dummies switch after the switch opens
-----------------------------------------------------------------

Each memory switch's dummy had the NOR's output (sa_b) as its gate, which
rises one gate delay before the switch's gate (sa) falls. The dummy's
channel therefore formed while the switch still conducted, the copier loop
supplied its charge through the switch, and the switch's own charge was
left on the storage node. The full-size dummies met the leak limit only
together with the 9 fF of wiring on y, which slowed the copier's settling
(section 2.18), and the two terms did not track over the corners.

Each dummy now has its own inverter (``xiad``, ``xibd``) from the switch's
gate, so its channel forms only after the switch has opened and takes its
charge from the storage node alone. The switch's driver (``xia``, ``xib``,
the kit's minimum thick-oxide inverter) drives the switch's gate, the
dummy's inverter and about 8 fF of extracted wiring, 13 fF in all by hand,
within the clock's own 0.2 ns edge. With that edge the switch's channel
charge splits about evenly between y and the storage node. ``int1_step``
on the schematic at tt (``signoff sim --schematic``) with the new timing and
three dummy widths read the figures below. The static leak is fitted to
the states held under ones before the step (cycles 16 to 25 of the runs
near +15 and -15 uA), where the copier samples no step. The row's leak
runs move the state by 12.5 uA each cycle, so they add the copier's
settling loss, which no dummy takes back.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Dummy width
     - static leak, %
     - leak_plus / leak_minus, %
     - settle_pct, %
   * - 0.6 um
     - -0.03
     - 0.196 / 0.124
     - 0.185
   * - 0.9 um
     - -0.48
     - -0.165 / -0.252
     - 0.209
   * - 1.2 um
     - -0.93
     - -0.253 / -0.429
     - 0.240

The dummies are now half the switch's width (0.6 um), which cancels the
held charge (static leak -0.03 % at tt). With the old timing the 1.2 um
dummies read -0.748 % on the schematic at tt (section 2.18), and with the
new timing -0.429 %. The layout draws the two inverters in the logic row
and the narrower dummies (``layout/integrator1.py``), and ``signoff run
signoff/integrator1.toml --only drc,lvs`` passed.

The table below gives the leak at the three corners on both views. The
schematic runs are ``signoff sim --schematic`` of the whole bench, and the
extracted ones are hand-run cuts of the bench on the extracted cell through
``signoff sim``, the step runs and the leak runs apart. The sign-off's own
figures are in the datasheet, section 4.3.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - schematic, leak_plus / leak_minus, %
     - schematic, static, %
     - extracted, leak_plus / leak_minus, %
     - extracted, static, %
   * - tt
     - 0.196 / 0.124
     - -0.03
     - 0.373 / 0.308
     - 0.15
   * - ss_cold
     - 0.194 / 0.100
     - -0.11
     - 0.322 / 0.262
     - 0.03
   * - ff_hot
     - 0.279 / 0.262
     - 0.08
     - 0.489 / 0.483
     - 0.31

The row is met at every corner on both views, by 0.011 % at ff_hot
extracted. The leak is now a loss at every corner, where the old timing
gave a gain above one on the schematic, and the extracted view loses more
than the schematic because y's 9 fF slow the copier's settling. The run
at ff_hot was repeated by hand on the extracted netlist of ``signoff sim``
(ngspice with signoff's start-up file in a copy of the run folder), with
every extracted capacitor on y, 19 of them, halved and then doubled.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Extracted at ff_hot
     - leak_plus / leak_minus, %
     - static, %
     - settle_pct, %
   * - y's capacitors halved
     - 0.397 / 0.386
     - 0.21
     - 0.154
   * - as extracted
     - 0.489 / 0.483
     - 0.31
     - 0.159
   * - y's capacitors doubled
     - 0.695 / 0.692
     - 0.55
     - 0.169

The leak no longer changes sign with y's wiring, but it still grows with
it, by about 0.2 % a cycle for each 9 fF at ff_hot, and doubled wiring on
y fails the limit. The loss is the copier's settling loss at its lowest
current (section 2.30), which y's capacitance slows.

2.30 The settling row's step from the DAC at the loop's timing
--------------------------------------------------------------

``int1_step`` made its settling step by releasing reset under a constant
light, with the DAC's bit held. The step now comes from the DAC. A
comparator of the bench's own, clocked by p2 as in the loop, drives the
DAC's bit and bit_b from its latch, about 0.7 ns after p2 falls, as in
``offset``. The light is 2.25 times the reference, which ones cancel, so
the state holds, and the excursion of the light in the first sampled cycle
sets it near +15 uA ("up") or -15 uA ("down"). A zero in cycle 26, after
the input stage has settled from that excursion, then steps copier a by
2.5 times the reference (25 uA at tt, 21 uA at ss_cold, 30 uA at ff_hot,
since the DAC follows the reference). From cycle 26 on, the phases come
from one-shot sources, so that one cycle can be stretched after a history
that the three runs of each state share: normal, phi2 stretched by 93.6 ns
(copier b settles and the copy carries copier a's error) and both
stretched (the settled reference). The leak runs also take their bit from
the latch now. The bench runs ten transient analyses a corner, about
2 000 s of analysis at tt with other runs on the machine.
A first form of the deck chose between the normal and the one-shot
clocks with a B-source conditioned on time. It took 221 s of analysis
for the first 200 ns, with 27 Newton iterations a time point, against
22 s with plain pulse sources. The one-shot now sits in series with
the normal train and a second train that cancels it from tk on.

The step from the up state takes copier a about 15 plus 25 uA below its
bias at tt, by the bench's design, within the 45 uA that the plan allows
it, and the state and step scale with the reference at the other corners. There it settles with a time constant near
(C_ga + C_y)/gm of the memory. A diagnostic run at ss_cold on the
schematic, which saved the storage node, the input stage's output and the
DAC's output, read ga 0.9 mV from its final value at the end of the phase,
falling with about 4.5 ns (gm near 85 uS). The input stage's output moved
by 9.6 nA over the stretched phase and the DAC's by 0.5 nA, 0.04 % and
0.002 % of the step. The figures below are the worse copier, with copier
b's error in brackets.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - schematic, up, %
     - schematic, down, %
     - extracted, up, %
     - extracted, down, %
   * - tt
     - 0.185 (0.005)
     - 0.082 (0.002)
     - 0.229 (0.008)
     - 0.081 (0.005)
   * - ss_cold
     - 0.302 (0.005)
     - 0.071 (0.003)
     - 0.317 (0.006)
     - 0.075 (0.005)
   * - ff_hot
     - 0.132 (0.006)
     - 0.088 (0.002)
     - 0.159 (0.009)
     - 0.091 (0.004)

The schematic figures are ``signoff sim --schematic`` of the whole bench,
and the extracted ones its step runs through ``signoff sim`` (the run was
stopped before its leak runs).

The reset-release step read 0.009 % at every corner, because it left the
copier at its bias. The new step is what the loop's DAC does, and it
fails the specification's 0.25 % at ss_cold on both views. The DAC's own
settling into the real loads is inside this figure and is small, so
``decision_real_loads`` leaves ``signoff/pending`` and ``decision`` keeps
its stand-in loads for the comparator's own timing. The model keeps its
settling parameter from each copier loop's group delay in a frozen phase
(section 7.2), 0.0036 to 0.0053 % in the last sign-off, which is the linear
settling at the copier's bias and leaves out the low-current case that
this bench shows.

Three changes were tried on the schematic at ss_cold, the state near
+15 uA:

1. Dummy width (table of section 2.29, at tt): 0.185, 0.209 and 0.240 %
   for 0.6, 0.9 and 1.2 um. The narrowest dummy is kept.
2. Wider memory switches with half-size dummies: 0.302, 0.343 and
   0.391 % for 1.2, 1.8 and 2.4 um. The switch's resistance does not set
   the time constant.
3. Copier sources of 66 uA instead of 60 uA (``xpja``, ``xpjb`` 8.8 um,
   their resistors 3.3 um): 0.169 %. The memory's gm rises near its
   lowest current, and so does its sampled noise: the model at ff_hot
   (first integrator extracted) read 7.34 nA of input noise against
   7.12 nA. The specification biases each copier at 60 uA, so this was not
   kept.

The row stays in ``signoff/pending``. The trade-off is that of a sampled
copier: the time constant is C/gm and the sampled noise current goes as
gm^2 kT/C, so their product goes as gm. Settling faster at the same noise
needs a lower gm at the same current, a higher overdrive, for which x
has no headroom at the copier's highest current (section 2.16).

The three step runs of a state now share one run of their history.
``bench/int1_step_runs.py`` runs that history once a state, up to the
middle of phi2 two cycles before the step, and writes every node voltage
at its end. Each step run starts there from an operating point with those
voltages as .ic, its sources' times shifted by the same amount and the
reset and the light held at the levels they have by then. The leak runs
are as before. Trials 1 to 3, 5 and 6 were hand-run with ngspice in a
copy of the last sign-off's run folder at tt (its netlists, first
integrator extracted), and trial 4 refits that sign-off's own leak runs.

1. ngspice's own snapshot (snsave and snload). Loading a snapshot taken
   with KLU crashed ngspice 45, on this bench and on a deck of two RC
   branches, so it is not used.
2. The restart from node voltages, hand-run with the step in cycle 6. It
   read 3.13802 and 0.02722 % for copiers a and b of the up state, against
   3.13799 and 0.02722 % from three whole runs. The restart moves the copy
   by 0.35 nA, alike in all three runs, so it cancels in the figures.
3. Less history. With the step in cycle 16 the up state read 0.178 and
   0.0083 %, and with it in cycle 6 3.14 %, against 0.229 and 0.0077 % in
   cycle 26. The input stage is still settling from the first cycle's
   excursion at cycle 16, so the history stays 26 cycles.
4. Fewer leak cycles. The leak runs fitted over shorter windows read the
   figures in the table below. The loss falls as the
   state decays (0.40 % a cycle near cycle 24 and 0.35 % near cycle 54 for
   the state near +15 uA at tt), so every shorter window moves leak_pct by
   more than 0.01 %, and the leak runs keep their 68 cycles.
5. A largest time step of 2 ns instead of 0.5 ns, on 20 cycles of a leak
   run: 151 s of analysis against 156 s, with 10 % fewer accepted and 3 %
   more rejected points. It is not kept.
6. Rejected points. Pauses of a leak run within one cycle, each followed
   by rusage, put about 190 rejected points a cycle within 2 ns after the
   four phase edges, most of them 0.4 to 0.8 ns after each edge, about
   15 in the rest of phi2 and none in the rest of phi1. They come with the
   switching of the phase gate, the switches and the latch, and no single
   node that sets them was found, so they stay.

The leak windows of trial 4 read the following figures (leak_plus /
leak_minus in %, the run's length in brackets).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Fitted cycles
     - tt
     - ss_cold
     - ff_hot
   * - 26 to 66 (68), the row
     - 0.3725 / 0.3079
     - 0.3219 / 0.2617
     - 0.4890 / 0.4825
   * - 26 to 58 (60)
     - 0.3808 / 0.3117
     - 0.3316 / 0.2665
     - 0.5016 / 0.4867
   * - 36 to 56 (58)
     - 0.3780 / 0.3075
     - 0.3252 / 0.2611
     - 0.4970 / 0.4819
   * - 26 to 46 (48)
     - 0.3967 / 0.3177
     - 0.3498 / 0.2745
     - 0.5259 / 0.4938

The bench with the shared history (``signoff sim signoff/modulator.toml
int1_step --corner X``, first integrator extracted) reads the figures
below, against those of the last sign-off. Its runs shared the machine
with other jobs, which made the unchanged leak runs 1.33 to 1.42 times
slower than in the sign-off, so the last column scales each run's
analysis time by its own leak runs' ratio.

.. list-table::
   :header-rows: 1
   :widths: 13 22 22 15 15 13

   * - Corner
     - settle_pct / leak_pct, %
     - last sign-off, %
     - analysis, s (step / leak runs)
     - last sign-off, s (step / leak runs)
     - scaled, s
   * - tt
     - 0.22887 / 0.37247
     - 0.22901 / 0.37252
     - 1 966 (529 / 1 436)
     - 1 987 (974 / 1 013)
     - 1 386
   * - ss_cold
     - 0.31650 / 0.32226
     - 0.31654 / 0.32192
     - 2 030 (534 / 1 496)
     - 2 062 (1 011 / 1 051)
     - 1 426
   * - ff_hot
     - 0.15915 / 0.48909
     - 0.15910 / 0.48899
     - 1 775 (453 / 1 322)
     - 1 988 (990 / 998)
     - 1 340

Every figure moved by less than 0.0004 %. On the schematic at tt
(``--schematic``) the bench reads 0.18488 / 0.19618 %, the figures of
section 2.29. The reference and step runs take 36 741 accepted points at
tt against 88 391, and the bench takes about 30 % less analysis than
before, near 1 400 s a corner instead of the 700 s aimed at. The three leak
runs alone take about 1 000 s a corner on the sign-off's machine, and none
of the trials above shortened them without moving leak_pct.

2.31 The reference's gain under mismatch
----------------------------------------

The offset row does not see the reference's gain, since at zero input the
DAC's levels scale with it, and the conversion rows run without mismatch.
``bench/dac_levels.sp`` is the loop of the model's characterisation deck
cut to the cycles that the DAC's levels need, with an ammeter in the
reference line, and ``make dac_mismatch`` runs it over 30 fixed-seed
mismatch samples at tt (``signoff sim --samples 30``, bias, DAC and input
stage on their schematics, the first integrator extracted with the dummies
of section 2.18), about 80 s of analysis a sample. It read the figures
below, sigma in % of the mean.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - mean
     - sigma, %
     - min
     - max
   * - DAC into x1, high (uA)
     - 22.529
     - 1.48
     - 21.819
     - 23.139
   * - DAC into x1, low (uA)
     - -2.500
     - 1.65
     - -2.600
     - -2.423
   * - DAC into x1, span (uA)
     - 25.029
     - 1.49
     - 24.255
     - 25.739
   * - DAC into x0.5, span (uA)
     - 12.512
     - 1.52
     - 12.100
     - 12.832
   * - Reference (uA)
     - 10.017
     - 1.46
     - 9.712
     - 10.269
   * - Input stage's output at 6 uA (uA)
     - 5.978
     - 2.09
     - 5.682
     - 6.204

The loop holds the mean of the first DAC's output equal to the input
stage's draw I, so the ones fraction is (I - L)/(H - L), and the decoded
input is 25 uA times it less 2.5 uA. With I at 6 uA, the levels' draws
move the 6 uA reading by 1.35 % of span at 3 sigma (sigma 0.45 %, -0.69 to
1.02 % over the samples). Added to the reading of each corner without
mismatch (0.02, 4.38 and 4.90 % in the sign-off run of ``.ci/run`` on
the design of section 2.29), that takes ff_hot to 6.25 %, past the
conversion row's 6 %. With the input stage's own
draws as well, 3 sigma is 2.28 %. The conversion row is judged without
mismatch, so this is a statement of the datasheet and not a row.

The reference's core pair is now four times larger (``xna`` 400/1 um,
``xnb`` 3200/1 um, ``xrc`` 796 um long for 10.000 uA at tt) and every bias
sink 8/4 um. The larger core started too slowly (3.6 % off at 1.5 us at
ss_cold on a first trial), so its kick holds until the core is near 60 %
of its current (``xpsn`` 4/8 um, ``xpkk`` 4/4 um, ``xpkg`` 4/1 um; section
2.33 moved the kick into vbn). A
trial on a copy of the design before the dummies of section 2.29 read
startup_any_state 0.693 % at ss_cold, ``convert`` at 6 uA 95 and 77 ones
at ss_cold and ff_hot as before (bias error 0.706 and 0.047 %), and the
model's SNDR 54.88, 55.53 and 54.08 dB (``signoff sim``, first integrator
extracted).

``make dac_mismatch`` on the design with the larger core and the present
first integrator read the figures below (30 samples at tt, the same
views as above).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Quantity
     - mean
     - sigma, %
     - min
     - max
   * - DAC into x1, high (uA)
     - 22.526
     - 0.96
     - 22.018
     - 22.946
   * - DAC into x1, low (uA)
     - -2.496
     - 1.22
     - -2.563
     - -2.435
   * - DAC into x1, span (uA)
     - 25.022
     - 0.97
     - 24.453
     - 25.509
   * - DAC into x0.5, span (uA)
     - 12.511
     - 1.04
     - 12.218
     - 12.773
   * - Reference (uA)
     - 10.011
     - 0.99
     - 9.768
     - 10.199
   * - Input stage's output at 6 uA (uA)
     - 5.978
     - 2.09
     - 5.682
     - 6.203

The levels' draws now move the 6 uA reading by 0.87 % of span at 3 sigma
(sigma 0.29 %), which takes ff_hot's 4.90 % to 5.77 %, inside the
conversion row's 6 %. The reference's item therefore leaves
``signoff/pending``. With the input stage's own draws the reading's
3 sigma is still 2.08 %, and ff_hot would reach about 7.0 %. The input
mirror's output devices (4/1 um, sized with its filter for the input tone
in section 7.5) set that share, and it stands in ``signoff/pending`` as
``conversion_mismatch``.

2.32 The first integrator's copier at a higher overdrive (not kept)
--------------------------------------------------------------------

The step of section 2.30 leaves copier a near its lowest current at
ss_cold, where the memory settles with (C_ga + C_y)/gm. For a sampled
copier the time constant is C/gm and the memory's own sampled noise
current goes as gm^2 kT/C, so a lower gm at the same current (a higher
overdrive, a smaller W/L) with a smaller storage capacitor settles faster
at the same or lower noise. The cost is headroom. The holding memory's
drain is x, which must stay above the memory's saturation voltage at its
highest current, and the conveyor's drain is the sampling memory's gate,
which must stay above x by the conveyor's saturation voltage at the
memory's lowest current. This section records the trials of that change.
None is kept. The drawn cell with 13.8 um storage met the settling row at
ss_cold by 0.009 % at the present noise, but missed the leak row at
ff_hot.

Every figure below is from the schematic unless it says extracted. The
settling figures come from a cut of ``int1_step`` with only its three
runs from the state near +15 uA (normal, long2 and long), and the leak
figures from a cut with only its three leak runs, both through ``signoff
sim`` at the named corner with the decks' own lines unchanged. The noise
figures are the frozen-phase estimate of section 7.3 at ff_hot, the first
integrator's part referred to the input (``characterise.run_noise`` at
10 uA through ``signoff sim``). The decks and the copies of the circuit
used for the trials are not committed.

Operating points
~~~~~~~~~~~~~~~~

A lone hv NMOS with its drain at 1.0 V and its gate from a diode of the
same size gave the figures in the following table (a DC deck through
``signoff sim`` at each corner, the model's own gm and saturation
voltage).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Memory
     - gm at 15 / 70 uA, tt (uS)
     - gm at 15 uA, ss_cold (uS)
     - VGS at 25 uA, tt / ff_hot (V)
     - Vdsat at 115 uA, tt / ff_hot (V)
     - window for x, tt (V)
     - window for x, ff_hot (V)
   * - 4/2 um
     - 76 / 175
     - 84
     - 1.106 / 1.050
     - 0.736 / 0.803
     - 0.212
     - 0.082
   * - 2.83/2 um
     - 65 / 144
     - 72
     - 1.198 / 1.153
     - 0.863 / 0.947
     - 0.176
     - 0.041
   * - 2/2 um
     - 56 / 115
     - 63
     - 1.305 / 1.274
     - 1.020 / 1.126
     - 0.127
     - -0.016

The window is VGS at 25 uA less the conveyor's saturation voltage
(0.158 V at tt and 0.165 V at ff_hot, from the margins of section 2.16)
less the memory's saturation voltage at 115 uA, over the plan's range of
70 +- 45 uA. Halving W/L leaves no window at ff_hot, and W/L at 0.7 times
leaves half of the present one there. The states scale with the
reference, so at ff_hot the range is nearer 30 to 137 uA, where the
present memory already has none.

Margins in the circuit
~~~~~~~~~~~~~~~~~~~~~~

As in section 2.16, the first integrator was run with both copiers
sampling, its real bias, the second integrator as the copy's load and a
current into x ramped over 8 us, so that each memory runs from 120 down to
15 uA (a transient deck through ``signoff sim``). The margins are V_DS
less the model's saturation voltage. At ss_cold and ff_hot the ramp spans
21 to 110 uA and 28 to 128 uA, and a state outside that span reads the
figure at its end. The table compares the present cell with the one of
the last trials below (memories 2.8/2 um, ``xmvx`` 2/2 um; the storage
does not enter).

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Device
     - State
     - tt, present / trial (V)
     - ss_cold, present / trial (V)
     - ff_hot, present / trial (V)
   * - x
     - memories at 70 uA
     - 0.938 / 1.047
     - 0.981 / 1.070
     - 0.903 / 1.035
   * - conveyor
     - memory at 25 uA
     - 0.008 / -0.005
     - 0.045 / 0.039
     - -0.029 / -0.052
   * - conveyor
     - memory at 20 uA
     - -0.042 / -0.064
     - -0.002 / -0.014
     - -0.029 / -0.052
   * - holding memory
     - 92.5 uA
     - 0.266 / 0.257
     - 0.372 / 0.362
     - 0.169 / 0.166
   * - holding memory
     - 115 uA
     - 0.198 / 0.172
     - 0.340 / 0.322
     - 0.090 / 0.067
   * - output copy, drain at x2
     - copier b at 92.5 uA
     - 0.265 / 0.150
     - 0.373 / 0.281
     - 0.167 / 0.033
   * - output copy, drain at x2
     - copier b at 105 uA
     - 0.224 / 0.100
     - 0.338 / 0.239
     - 0.120 / -0.025
   * - dump conveyor
     - dump memory at 76 uA
     - 0.117 / 0.123
     - 0.144 / 0.157
     - 0.080 / 0.076
   * - dump memory
     - 114 uA
     - 0.394 / 0.413
     - 0.482 / 0.492
     - 0.314 / 0.345

With W/L at 0.7 times a window remains at the three corners once x is
raised by about 0.1 V, at margins within 0.03 V of the present ones for
the conveyor and the memory. Both cells put the conveyor a little into
triode below about 25 uA. The output copy pays for the higher x. Its
drain sits on x2, which stays near 0.90 V at ff_hot, so it reaches the
edge of saturation when copier b holds above 95 uA there, and its drain
lies 0.13 V below the memory's. The model bench at ff_hot read a fitted
copy gain of 0.142 against 0.148 on the present schematic.

Trials
~~~~~~

Each trial scaled the output copy with the memory at the same length
(0.445 or 0.44/2 um for 2.83 or 2.8/2 um, 0.315/2 um for 2/2 um) and
made the dump copier's memory twice the memory. The figures are given in
the following table (settling at ss_cold, the first integrator's noise
and leak_plus / leak_minus at ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 32 16 14 22 16

   * - Memory, storage side, ``xmvx``
     - settle, %
     - noise, nA
     - leak, %
     - Result
   * - 4/2 um, 16 um, 3.5/2 um (present)
     - 0.302
     - 7.218
     - 0.279 / 0.262
     - kept as it is
   * - 2.83/2 um, 13.4 um, 3.5/2 um
     - 0.123
     - 7.216
     - not run
     - memory near triode at ff_hot
   * - 2/2 um, 12.4 um, 3.5/2 um
     - 0.122
     - 6.439
     - not run
     - no window at ff_hot
   * - 2.8/2 um, 13.4 um, 2.5/2 um
     - 0.132
     - 7.317
     - 0.329 / 0.282
     - leak
   * - 5.6/4 um, 12 um, 2.5/2 um
     - not run
     - not run
     - 0.323 / 0.261
     - leak
   * - 2.8/2 um, 13.4 um, 2/2 um
     - 0.144
     - 7.395
     - 0.285 / 0.240
     - noise
   * - 2.8/2 um, 14.3 um, 2/2 um
     - 0.240
     - 6.982
     - 0.316 / not run
     - settling
   * - 2.8/2 um, 13.9 um, 2/2 um
     - 0.190, extracted 0.253
     - 7.159
     - extracted 0.575 / 0.543
     - settling and leak, extracted
   * - 2.8/2 um, 13.8 um, 2/2 um
     - extracted 0.241
     - 7.205
     - extracted 0.573 / 0.540
     - leak, extracted

The present cell's settling and leak are the schematic figures of
sections 2.30 and 2.29, and its noise comes from the same estimate as
the trials. The model bench at ff_hot on the schematic
(``signoff sim signoff/modulator.toml model --corner ff_hot --schematic``)
read input_noise_na 7.51 and sndr_db 53.38 on the present cell, 7.61 and
53.34 with 2.8/2 um, 13.4 um and ``xmvx`` 2.5/2 um, and 7.69 and 52.93
with ``xmvx`` 2/2 um (61.9 dB without noise, against 64.5 dB on the
present cell).

A higher x makes the copier faster, with a group delay at ff_hot of
1.47, 1.40 and 1.35 ns for ``xmvx`` 3.5, 2.5 and 2/2 um, and the copier
sources' noise, the largest part, is sampled over that wider band, so each
step of x raised the noise too. The longer memory at the same W/L (5.6/4
um, with the storage cut by its extra gate capacitance) left the leak
where it was, so the leak at ff_hot follows the holding memory's headroom
at the top of its range and x, not the memory's output resistance. The
storage then trades the noise, which falls with it, against the settling
and the leak, which grow with it. The drawn cell of 2.8/2 um memories,
13.9 um storage and ``xmvx`` 2/2 um passed ``signoff run
signoff/integrator1.toml`` (DRC, LVS, extraction, the floating-dummy
fault and int1_stability, 0 % at the three corners extracted), but its
extraction added 0.063 % to the settling at ss_cold, against 0.015 % on
the present cell, and its leak at ff_hot read 0.575 % extracted against
about 0.30 % on the schematic (between the 0.285 % and 0.316 % of its
neighbours), likely because y's wiring is a larger part of the smaller
storage node. With 13.8 um storage the drawn cell passed the same run
(int1_stability 0 %), and the extracted settling at ss_cold read 0.241 %
at the present cell's noise, but its extracted leak at ff_hot read
0.573 % and 0.540 % (leak_plus / leak_minus), against the specification's 0.5 %.

The cell therefore keeps its sizes. Within this family of the cascode
copier, the settling row at ss_cold and the leak row at ff_hot are met
together only if x at ff_hot holds the memory in saturation at the top of
its range without raising the copier's bandwidth. The diode replica does
not give that here, since it sets x from a threshold that falls at ff_hot
while the memory's saturation voltage rises. The row ``int1_settling``
stays in ``signoff/pending``, and ``model_sndr`` stayed there until the
start-up of section 2.33 (section 7.8).

2.33 Bias at the consumers after a slow, warm release
-----------------------------------------------------

The specification's bias row binds at every crossing of its supply and
temperature ranges. The locked row reads ``convert`` at the three sign-off
corners, and ``convert`` read each bias sink's own degeneration node,
which follows the reference core and not the gate line that the sink
pulls. The gate lines ib_in, ib_i1 and ib_i2 carry 2 pF to VDDA each
(section 7.5), and the consumers' pull-ups hold them at VDDA in
power-down, so after the release each line falls about 1.8 V and then
settles through its consumer's degenerated diode, with a time constant
near 0.2 us at ss and 85 C.

``bench/bias_wake.sp`` wakes the analog top from power-down (both supplies
ramped in 0.3 us through 0.1 ohm with pd high, pd released 0.2 us later,
the phases held low, 6 uA of light) and reads each consumer's own current
as the drop across its degeneration resistor, 1.5 us after the release,
against the mean of the last 0.2 us of a 4.5 us run. The project row
``bias_wake`` runs it at -40, 27 and 85 C and 3.0 and 3.6 V with the
transistors and passives of each sign-off corner, and ``convert`` now
reads the same five consumers (and the two copier sources that it read
before). The following table gives the row's worst output before and
after the changes below (``signoff sim signoff/modulator.toml
bias_wake``, first integrator extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Transistors and passives
     - -40 C, 3.0 / 3.6 V, before (%)
     - 27 C, before (%)
     - 85 C, before (%)
     - -40 C, 3.0 / 3.6 V, after (%)
     - 27 C, after (%)
     - 85 C, after (%)
   * - tt
     - 0.536 / 0.194
     - 0.473 / 0.203
     - 0.527 / 0.294
     - 0.034 / 0.031
     - 0.053 / 0.047
     - 0.074 / 0.063
   * - ss_cold (ss, wcs)
     - 0.703 / 2.012
     - 1.282 / 1.668
     - 2.057 / 1.229
     - 0.209 / 0.182
     - 0.318 / 0.266
     - 0.441 / 0.355
   * - ff_hot (ff, bcs)
     - 0.024 / 0.009
     - 0.043 / 0.022
     - 0.090 / 0.047
     - 0.002 / 0.002
     - 0.002 / 0.002
     - 0.004 / 0.002

A hand-run copy of the run folder at ss, 85 C and 3.0 V with a 0 V source
in each of the bias block's five outputs read the line currents 3.85 %
(ib_in) and 1.98 % (ib_i1) off before the changes, and within 0.03 % of
the consumers' own figures after them (0.42 % on ib_i1). The copy is not
committed. The row missed for two reasons.

1. The reference core started late. The kick went into vbc, so it lifted
   the cascode gate first, and the current that charged nbd, the drain of
   the 3200 um ``xnb`` (about 2.7 pF), came through ``xpb`` and let
   ``xpsn`` stop the kick before vbn, which holds about 6 pF of gate, had
   charged. The core then relaxed through several partial kicks, and at
   ss and 85 C the sinks came within 1 % of final 0.79 us after the
   release (``bias_startup``). The kick now goes into vbn, and a small
   device (``xpkc``, 0.45/8 um) lifts vbc alone. The core starts in one
   kick, overshoots once to two or three times its current and settles,
   and the overshoot pulls the 2 pF lines down from VDDA the faster.
2. The input stage woke late. After the release the light charges iin
   above VDDA (3.4 V at 3.0 V), since nothing sinks it until the
   regulation loop runs, and the loop waits for vna, whose 2 pF charge
   from the 2 uA of ``xpab`` in about 0.85 us once ib_in has settled. When
   the loop takes over, iin falls by about 1.3 V in 0.2 us, and the
   pedestal sources, which conducted backwards while iin was above VDDA,
   move their channel charge onto ib_in: 11 mV on the line and 1.8 % on
   the consumer's current for about 0.3 us. With the old core this came at
   1.5 us at ss_cold and 3.6 V (2.01 %), and with the new core alone at
   ss_cold, -40 C and 3.0 V (1.75 %). A boost (``xpbs``, 8 uA from the same
   line) now charges vna through the switch ``xnbs`` until vna carries
   half its final current in the mirror ``xndv``, which then turns the
   switch off. In operation the switch stays off, and vna's operating
   point and filter are unchanged (0.8516 V at ss_cold with and without
   the boost).

The trials on the core are given in the following table, as the time
after the release at which every stand-in output of ``bias_startup`` is
within 1 % of final, at ss, 85 C and 3.0 V with wcs passives
(``signoff sim ... bias_startup --corner ss_cold --at temp=85``).

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Start-up
     - Within 1 % (us)
     - Kept
   * - kick into vbc, ``xpkk`` 4/4 um, ``xpkg`` 4/1 um (before)
     - 1.607
     - no
   * - kick into vbc, ``xpkk`` and ``xpkg`` 16/1 um
     - 1.528
     - no, the partial kicks remain
   * - kick into vbc, 0.1 pF on sense
     - 1.450
     - no, the partial kicks remain
   * - kick into vbn alone
     - no start
     - no, vbc stays low and the cascode off
   * - a detector on vbn (an NMOS copy against a PMOS leaker) driving a
       follower kick into vbc
     - 2.689
     - no, the detector's node charges slowly from its leaker
   * - kick into vbn, ``xpkc`` 1/2 um or 2/1 um
     - 1.553
     - no, the cascode conducts before vbn has charged
   * - kick into vbn, ``xpkc`` 0.45/4 um
     - 1.375
     - no
   * - kick into vbn, ``xpkc`` 0.45/8 um
     - 1.246
     - yes
   * - kick into vbn, ``xpkc`` 0.45/16 um
     - 1.151
     - no, the sinks' own tail grows (within 1 % at 0.86 against 0.73 us)

Over the row's 18 crossings the kept design reads 0.44 % at worst, at
ss, 85 C and 3.0 V, on ib_i1. The reference current is unchanged to four
figures at the three corners (10.000, 8.5419 and 11.807 uA), and so are
the power-down current (0.0080, 0.00088 and 0.391 uA), the input stage's
harmonics and loop overshoot and the model's parameters, save the first
integrator's fitted offset and leak in the fourth figure. ``signoff sim``
of the benches that wake the circuit read the following figures (first
integrator extracted, other blocks schematic).

* ``startup``: startup_any_state 0.049, 0.206 and 0.004 % at tt, ss_cold
  and ff_hot.
* ``convert`` at 6 uA: bias_error_pct 0.049, 0.209 and 0.028 %, read at
  the consumers. The reading at ss_cold moved from 96 to 98 ones of 256
  (5.35 % of span against 4.38 %), where the DAC's levels with the
  reference 14.6 % low set about 5.1 %. With the slow start the input
  stage drained the light's charge on iin into the integrators from about
  1.55 to 1.8 us after the release at ss_cold, just after the release of
  reset at 1.56 us. That charge is the likely cause of the two ones, but
  no run isolated it. The model reads 97
  ones from the same reset state, so the agreement at ss_cold is -0.49 %
  of span, against +0.49 % before.

2.34 The offset row's draws and the input mirror
------------------------------------------------

The kit draws its mismatch as one Gaussian number for each device
instance, in the order of the netlist, so that a device added ahead of
others gives every later device another draw. The nine devices that
section 2.33 added to the bias block and the input stage so changed the 30
fixed-seed samples of the ``offset`` row, and the sign-off run of
``.ci/run`` on that design read 3 sigma of 2.215 % of span (mean 0.206 %,
sigma 0.670 %) against the limit of 2 %, where the run before it had read
-0.03 +- 1.46 %. A hand-run pair separated the draws from the circuit: the
design before section 2.33 with nine devices of no effect, tied off at the
same places in the netlists, read its first six samples within 0.02 % of
span of the new design's (0.676, -0.909, -0.103, -0.007, 0.558 and
-0.087 % against 0.677, -0.906, -0.108, -0.029, 0.564 and -0.108 %). The
start-up does not move the offset, and the passing figure before had been
one set of draws from a spread that reaches past the limit.

Mismatch in one block at a time (the other blocks without mismatch, the
first eight samples, tt) gave the following sigma of the offset: input
stage 0.42 %, DAC 0.11 %, first integrator 0.07 %, second integrator
0.004 % and bias 0.001 % of span. Within the input stage, mismatch in the
mirror's transistors alone read 0.65, 0.54, -0.10, -0.09, -0.15 and
-1.17 % in the first six samples, and the mirror's resistors, the
pedestal and its removal together less than 0.05 %. At zero input the
mirror carries only the 4 uA pedestal, whose copies are then removed, so
the mirror's own error of gain on the pedestal is the offset.

The mirror's area is the lever, and two rows bound it. The outputs' gates
sit behind the filter of section 7.5, so larger gates cost ``input_tone``
its linearity, and they load mo. ``int1_step``'s settling and leak of the
first integrator moved with the capacitance on mo and came back when the
filter's capacitor gave up what the gates added (the table below); the
path by which mo reaches them was not traced. The trials
are given in the following table, all devices of the mirror at the size
named unless noted. The first row is the sign-off run of ``.ci/run`` on
the design of section 2.33, the others ``signoff sim`` (schematic blocks,
first integrator extracted); settling and leak at tt / ff_hot, where they
hold, in %, and the offset as mean and 3 sigma in % of span.

.. list-table::
   :header-rows: 1
   :widths: 28 20 13 13 13 13

   * - Mirror, filter capacitor
     - input_tone, tt / ss_cold / ff_hot (dBc)
     - int1 settling
     - int1 leak
     - offset
     - Kept
   * - 4/1 um, 0.5 pF
     - -72.2 / -69.5 / -73.5
     - 0.229 / 0.162
     - 0.372 / 0.490
     - 0.21 +- 2.01
     - no, the offset
   * - 6/1.5 um, 0.5 pF
     - -71.7 / -69.9 / -72.3
     - 0.257 / 0.177
     - 0.391 / 0.507
     - 0.14 +- 1.33
     - no, both rows of ``int1_step`` at tt or ff_hot
   * - 6/1.5 um, 0.45 pF
     - -72.0 / -70.1 / -72.6
     - 0.233 / 0.168
     - 0.362 / 0.484
     - 0.14 +- 1.33 (sign-off run)
     - yes
   * - 5/1.25 um, 0.5 pF
     - not run
     - 0.240 / 0.169
     - 0.381 / 0.497
     - not finished
     - no, the leak's margin at ff_hot
   * - 8/2 um, 0.5 pF
     - -70.2 / -69.5 / -70.6
     - not run
     - not run
     - not run
     - no, the tone's margin at tt and ff_hot
   * - 4/2.25 um, 0.5 pF
     - not run
     - 0.308 / 0.247
     - 0.407 / 0.523
     - not run
     - no
   * - 6/1.5 um on mi's side, 4/1 um outputs, 0.5 pF
     - not run
     - 0.154 / 0.107
     - 0.684 / 1.118
     - not run
     - no, the leak; the lengths differ across the mirror
   * - 4/1 um with 31.5 kohm degeneration, 0.5 pF
     - not run
     - 5.30 / 1.00
     - 0.401 / 0.513
     - not run
     - no; why the settling failed was not analysed

Each of the 30 samples with 6/1.5 um devices read about 0.65 times its
figure with 4/1 um, as the square root of the area ratio gives. The kept
design takes the filter's capacitor from 0.5 to 0.45 pF, so that mo with
the larger gates carries about the capacitance that it did, and
``int1_step``'s settling reads within 0.006 % of its figures before and
its leak up to 0.019 % lower. ``input_tone`` reads 0.6 dB better than with
4/1 um at ss_cold (-70.05 against -69.46 dBc), which meets the row by 0.05
dB, and 0.2 and 0.9 dB worse at tt and ff_hot, the input stage's loop
overshoot at ff_hot 5.31 % against 5.59 %, and the model 54.94, 55.72 and
54.34 dB at tt, ss_cold and ff_hot against 54.83, 55.93 and 54.56 dB
(``signoff sim`` of ``input_loop``, ``input_tone`` and ``model``).
``int1_step`` at ss_cold reads 0.315 % of settling and 0.303 % of leak
against 0.315 and 0.322 % before.

``make dac_mismatch`` (30 samples at tt) on the design before and after,
with the same draws, gave the input stage's output at 6 uA a sigma of
3.04 % with 4/1 um and 1.99 % with 6/1.5 um, and the 6 uA reading a
3 sigma of 2.71 and 1.80 % of span together with the DAC's levels, whose
draws alone give 0.77 % (``conversion_mismatch`` in ``signoff/pending``).

The sign-off run of ``.ci/run`` on the kept design read the offset as
0.14 +- 1.33 % of span, the same as the run with 0.5 pF, and the
conversion at 6 uA as 0.51, 5.35 and 4.90 % of span at tt, ss_cold and
ff_hot (86, 98 and 77 ones of 256). The model read 88, 97 and 77 ones, so
the agreement at tt is 0.98 % of span, inside the row's 1 % by 0.02 %,
where both had read 87 before. Each moved by one output at tt, and what
moved either was not run apart.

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

The table above is the first cut's. The sign-off run of the commit that
closed the review of the first cut (``.ci/run`` on a clean clone, eight runs
at a time on eight cores) gave the times below for the benches that it had
finished when these notes were written, as wall times from each run's deck
to its log. Its ``int1_step`` run at ss_cold stopped after the first leak
run, which is why that bench may now run for 90 minutes. ``signoff run signoff/integrator1.toml`` (DRC, LVS, extraction,
the copier-loop row at three corners and the planted fault) took about
6 minutes before it.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Bench
     - tt (min)
     - ss_cold (min)
     - ff_hot (min)
     - Remark
   * - int1_step
     - 22.0
     - stopped at 35
     - 21.2
     - three leak runs of 50 cycles, two stretched step runs
   * - input_loop
     - 4.4
     - 18.3
     - 4.5
     - real integrators as loads, four runs
   * - int1_loop
     - 1.6
     - 7.7
     - 1.5
     - first integrator extracted
   * - int2_loop
     - 1.6
     - 7.1
     - 1.7
     -
   * - offset
     - 2.7 a sample
     - -
     - -
     - 30 samples

``convert`` took 41.6 minutes at tt, 40.6 at ff_hot and 101.7 at ss_cold
in the same run. Runs at ss_cold took two to seven times as long as at tt,
and not for want of time points: ``convert`` accepted 160 114 points at
ss_cold against 158 415 at tt, but Sparse factored its matrix with 16 948
fill-ins against 2 933, and factoring took 3 432 s against 294 s. The pivot
order is chosen once, at the cold power-down state, where most devices
barely conduct. KLU (``option klu``), whose ordering follows the structure,
failed the operating point of ``decision`` at ss_cold, so Sparse stayed
(section 2.22 gives where KLU is used now). The
run shared the machine with up to three other simulations, and the whole
sign-off had not finished after 115 minutes, most of it spent in the
whole-circuit runs at ss_cold. The 20 uA runs of ``span_top`` were
therefore moved out of CI into ``make span_top``, and ``int1_step`` may run
for 90 minutes. ``convert`` took 22.7 minutes at
tt and 38.2 minutes at ss_cold with xtrtol 7 in the runs of section 2.15,
against the plan's 8 minutes. ``.ci/run`` of the commit that moved the
20 uA runs out of CI took 5 492 s (91.5 minutes) on a clean clone with an
empty HOME, build and tests included, against the target of 40 minutes of
sign-off, which is missed and stays recorded here.

``.ci/run`` of the commit that widened the first integrator's memory
switches (section 2.18) took 5 471 s (91.2 minutes) on a clean clone with
an empty HOME, build and tests included; ``signoff run`` of the modulator
took 5 127 s of it and the drawn block's configuration about 6 minutes.
For its first hour one more whole-circuit run (``overload`` at ss_cold)
shared the eight cores. Its bench times, as wall time from each run's deck
to its last log, in minutes:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Bench
     - tt (min)
     - ss_cold (min)
     - ff_hot (min)
     - Remark
   * - convert
     - 35.2
     - 79.9
     - 35.5
     - tt at 1, 10 and 19 uA: 34.8, 34.2 and 33.6
   * - int1_step
     - 16.1
     - 59.2
     - 14.7
     - first integrator extracted
   * - startup
     - 7.1
     - 20.5
     - 6.9
     -
   * - input_loop
     - 3.4
     - 13.7
     - 3.4
     -
   * - int1_loop
     - 1.5
     - 6.1
     - 1.5
     -
   * - int2_loop
     - 1.5
     - 5.6
     - 1.4
     -
   * - comparator_reset
     - 1.1
     - 3.9
     - 1.0
     -
   * - decision
     - 2.5
     - 3.1
     - 2.5
     -
   * - offset
     - 1.9 to 3.0 a sample
     - -
     - -
     - 30 samples

``convert`` at ss_cold, 80 minutes of one thread against the target of 20,
sets the length of the sign-off. In the earlier run the cause was the
fill-in of Sparse's pivot order at the cold power-down state, described
above; this run's ``rusage`` figures were not read again. The sign-off's
wall time of 85 minutes stays above the 40-minute target.

``.ci/run`` of the commit that moved ``convert``, ``overload`` and
``int1_step`` to KLU (section 2.22) took 4 405 s (73.4 minutes) on a clean
clone with an empty HOME, build and tests included; ``signoff run`` of the
modulator took 4 005 s (66.8 minutes) of it, and nothing else ran on the
machine. Bench times, as wall time from each run's deck to its last
log, in minutes:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Bench
     - tt (min)
     - ss_cold (min)
     - ff_hot (min)
     - Remark
   * - convert
     - 30.9
     - 30.0
     - 29.6
     - KLU; tt at 1, 10 and 19 uA: 28.7, 29.1 and 28.9
   * - int1_step
     - 14.2
     - 15.3
     - 13.5
     - KLU
   * - startup
     - 8.3
     - 23.6
     - 8.6
     - Sparse
   * - input_loop
     - 3.7
     - 14.1
     - 3.3
     -
   * - int1_loop
     - 1.5
     - 6.4
     - 1.6
     -
   * - int2_loop
     - 1.7
     - 5.6
     - 1.5
     -
   * - comparator_reset
     - 1.3
     - 4.7
     - 1.4
     -
   * - decision
     - 2.5
     - 3.4
     - 2.6
     -
   * - offset
     - 2.6 to 3.9 a sample
     - -
     - -
     - 30 samples, comparator latch as the DAC's driver

``convert`` at ss_cold now takes 30 minutes instead of 80, which is still
above the 20-minute target for one thread. The sign-off's critical path is
now its order: ``signoff run`` starts the benches in the order of the rows
that use them, so ``startup``, whose first row comes after the locked rows,
started 43 minutes into the run, when the ``convert`` runs had freed their
cores, and its 23.6 minutes at ss_cold ended the run. The sign-off's wall
time of 67 minutes stays above the 40-minute target. The long decks alone
(``convert`` 30 minutes, ``startup`` 24 at ss_cold) would fit 40 minutes
if they started first.

``.ci/run`` of the next commit, which changed only the docs and one
docstring, took 3 846 s (64.1 minutes) on a clean clone with an empty
HOME, and its ``signoff run`` of the modulator 3 528 s (58.8 minutes), with
every figure the same as in the run above.

The analysis times below are the ``rusage`` figures of the runs of section
2.24 (``signoff sim`` at one corner, first integrator extracted, other
blocks schematic, four runs and the machine's other work sharing its eight
cores), before and after the levers that were kept, in seconds a run and
CPU-minutes a bench. ``convert`` was measured at tt and 6 uA only, and its
sum counts that run six times, since its six runs took 28.7 to 30.9 minutes
of wall time in the last sign-off. ``int1_loop`` runs again at the three
corners in the drawn block's configuration. The offset figures are for 30
samples, before as 30 times the mean of three measured samples.

.. list-table::
   :header-rows: 1
   :widths: 18 24 24 12 12 10

   * - Bench
     - Before, tt / ss_cold / ff_hot (s)
     - After, tt / ss_cold / ff_hot (s)
     - Before (CPU-min)
     - After (CPU-min)
     - Lever
   * - convert
     - 1 623 at tt, 6 uA
     - unchanged
     - 162.3
     - 162.3
     - none kept
   * - int1_step
     - 855 / 827 / 802
     - unchanged
     - 41.4
     - 41.4
     - not tried
   * - startup
     - 466 / 1 390 / 492
     - 381 / 438 / 510
     - 39.1
     - 22.1
     - KLU
   * - input_loop
     - 208 / 716 / 202
     - 183 / 162 / 189
     - 18.8
     - 8.9
     - KLU
   * - int1_loop, twice
     - 96 / 351 / 77
     - 90 / 71 / 72
     - 17.4
     - 7.8
     - KLU
   * - int2_loop
     - 86 / 340 / 90
     - 78 / 70 / 82
     - 8.6
     - 3.8
     - KLU
   * - decision
     - 186 / 221 / 170
     - unchanged
     - 9.6
     - 9.6
     - none kept
   * - comparator_reset
     - 73 / 305 / 91
     - unchanged
     - 7.8
     - 7.8
     - none kept
   * - offset, 30 samples
     - 215 a sample
     - 165 a sample
     - 107.5
     - 82.7
     - KLU
   * - input_tone
     - 26 / 93 / 24
     - unchanged
     - 2.4
     - 2.4
     -
   * - shifters
     - 57 / 49 / 58
     - unchanged
     - 2.7
     - 2.7
     -
   * - powerdown
     - 14 / 40 / 11
     - unchanged
     - 1.1
     - 1.1
     -
   * - wakeup, bias_startup
     - 10 / 9 / 12
     - unchanged
     - 0.5
     - 0.5
     -
   * - Sum
     -
     -
     - 419
     - 353
     -

KLU saved 66 CPU-minutes, most of it at ss_cold. The sum of 353
CPU-minutes stays above the budget of 250 before the model, its fault and
the characterisation (about 36 more) are added, and ``convert`` at 27
minutes stays above the cap of 20 minutes a run. ``convert`` alone takes
162 CPU-minutes, and its tolerances could not be loosened (section 2.24).

The sign-off with the model and the sequencer's flow added, ``.ci/run`` of
the commit that ran ``convert`` at reltol 1e-4 again (section 2.27), took
4 609 s (76.8 minutes) on a clean clone with an empty HOME, build and tests
included, with nothing else running on the machine's eight cores.
``signoff run`` of the drawn block's configuration took about 1.5 minutes
of it, and that of the modulator 3 757 s for its rows and 659 s for its
planted faults, which run after the rows. The table gives ngspice's
``Total analysis time`` of every run of that sign-off, summed over each
bench's decks at a corner (``bench/run_times.py``, which ``make times``
runs on the last sign-off's folders).

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 12 22

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - CPU-min
     - Remark
   * - convert
     - 2 295
     - 2 283
     - 2 208
     - 225.0
     - 6 uA; at tt with 1, 10 and 19 uA 2 141, 2 307 and 2 266; the whole-circuit deck alone 1 770 to 1 944, the rest characterisation
   * - offset
     - 6 241 in all
     - -
     - -
     - 104.0
     - 30 mismatch samples at tt, 162 to 251 s each
   * - int1_step
     - 1 244
     - 1 254
     - 1 175
     - 61.2
     -
   * - startup
     - 500
     - 536
     - 476
     - 25.2
     -
   * - model
     - 348
     - 362
     - 318
     - 17.1
     - characterisation decks; the model's own run in Icarus is not counted
   * - fault input_filter_bypass
     - 273
     - 297
     - 297
     - 14.5
     - the model bench on the planted copy
   * - input_loop
     - 222
     - 217
     - 216
     - 10.9
     -
   * - decision
     - 186
     - 230
     - 176
     - 9.9
     -
   * - comparator_reset
     - 80
     - 264
     - 83
     - 7.1
     -
   * - int1_loop
     - 92
     - 79
     - 79
     - 4.2
     -
   * - int1_loop (drawn block)
     - 87
     - 78
     - 84
     - 4.2
     - signoff run signoff/integrator1.toml
   * - int2_loop
     - 82
     - 91
     - 99
     - 4.5
     -
   * - input_tone
     - 24
     - 85
     - 24
     - 2.2
     -
   * - shifters
     - 52
     - 48
     - 45
     - 2.4
     -
   * - powerdown
     - 35
     - 57
     - 30
     - 2.0
     -
   * - wakeup
     - 6
     - 5
     - 5
     - 0.3
     -
   * - bias_startup
     - 2
     - 2
     - 4
     - 0.1
     -
   * - Sum
     -
     -
     -
     - 494.9
     -

The sum is 495 CPU-minutes against the aim of 250, the longest run
(``convert`` at tt and 19 uA, 1 944 s) takes 32.4 minutes against 20, and
``.ci/run`` 77 minutes against 50, so a machine twice as slow would run
past CI's 120 minutes. The aims stay missed and are listed in
``signoff/pending``. ``convert`` takes 45 % of the sum, ``offset`` 21 %
and ``int1_step`` 12 %. reltol 1e-3 would have halved ``convert`` but is
not robust (section 2.27); the longer ``offset`` and ``int1_step`` decks
read the input stage after it has settled (section 2.26). The planted
faults run after the rows, so their 11 minutes add to the wall time
whatever the number of cores.

The sign-off run of ``.ci/run`` on the design of sections 2.29 to 2.31
(clean clone, empty HOME, eight cores, with runs of another job on two to
eight cores in its second half) took 84 minutes: 2.5 minutes for the
build, the tests and ``signoff/integrator1.toml``, and 81 for the
modulator. Its runs printed the analysis times below (``bench/run_times.py``
on the run folders), 460 CPU-minutes in all against the aim of 250, with
the longest run, ``int1_step`` at ss_cold, at 34.4 minutes against 20.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - share
   * - convert (six runs)
     - 1718, and 1615, 1692, 2049 at 1, 10, 19 uA
     - 1744
     - 1629
     - 38 %
   * - int1_step
     - 1987
     - 2062
     - 1988
     - 22 %
   * - offset, 30 samples
     - 5320 in all
     - -
     - -
     - 19 %
   * - startup
     - 434
     - 445
     - 426
     - 5 %
   * - model, and the fault input_filter_bypass
     - 316, 266
     - 330, 286
     - 304, 263
     - 6 %
   * - comparator_reset, decision, input_loop
     - 67, 178, 191
     - 276, 190, 197
     - 81, 137, 186
     - 5 %
   * - the others
     - under 100 each
     - under 100 each
     - under 100 each
     - 5 %

``int1_step`` grew from about 1 100 to 2 000 s a corner with the settling
runs of section 2.30, whose three runs a state each share 26 cycles of
history. That history now runs once a state, which takes the bench to
about 1 400 s a corner (section 2.30).

The sign-off run of ``.ci/run`` on the design with the enlarged reference
of section 2.31 and the step and offset benches of sections 2.30 and 2.26
(clean clone, empty HOME, eight cores, nothing else running) took
75 minutes: 3 minutes for the build, the tests and
``signoff/integrator1.toml``, 54 minutes for the modulator's rows and
16 minutes for its planted faults, which run after the rows. Its runs
printed the analysis times below, 419 CPU-minutes in all against the aim
of 250, with the longest run, ``convert`` at tt and 10 uA, at 26.1 minutes
against 20.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - share
   * - convert (six runs)
     - 1774, and 1747, 1820, 1676 at 1, 10, 19 uA
     - 1824
     - 1750
     - 42 %
   * - int1_step
     - 1571
     - 1628
     - 1534
     - 19 %
   * - offset, 30 samples
     - 4385 in all
     - -
     - -
     - 17 %
   * - startup
     - 354
     - 377
     - 347
     - 4 %
   * - model, and the fault input_filter_bypass
     - 258, 266
     - 280, 279
     - 250, 281
     - 6 %
   * - comparator_reset, decision, input_loop
     - 74, 150, 165
     - 278, 196, 179
     - 79, 141, 166
     - 5 %
   * - the others
     - under 100 each
     - under 100 each
     - under 100 each
     - 6 %

Each ``convert`` run includes the model's characterisation at its input
(about 250 s). The planted faults' 16 minutes are almost all the input
filter's fault, the model bench on the patched copy at the three corners.
Its runs went two at a time (tt and ss_cold from the start, ff_hot after
tt), and the ones at ss_cold and ff_hot took about 10 minutes of wall time
each, so they set the tail of the sign-off whatever the number of cores.

The sign-off run of ``.ci/run`` on the design with the start-up of section
2.33 and the input mirror of section 2.34 (clean clone, empty HOME, eight
cores, nothing else running) took 82 minutes: 3 minutes for the build,
the tests and ``signoff/integrator1.toml``, 63 minutes for the
modulator's rows and 17 minutes for its planted faults. Its runs printed
the analysis times below, 480 CPU-minutes in all against the aim of 250,
with the longest run, ``convert`` at tt and 6 uA, at 29.9 minutes against
20. Every bench took 5 to 29 % longer than in the run before, also those
whose circuit did not change (``decision`` 11 %, ``comparator_reset``
5 % at tt); the machine's speed between the two runs was not measured.
``bias_wake`` is new: 18 runs of 13 to 21 s.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - share
   * - convert (six runs)
     - 2057, and 2003, 2063, 1904 at 1, 10, 19 uA
     - 2055
     - 1990
     - 42 %
   * - int1_step
     - 1838
     - 1844
     - 1805
     - 19 %
   * - offset, 30 samples
     - 4969 in all
     - -
     - -
     - 17 %
   * - startup
     - 425
     - 464
     - 446
     - 5 %
   * - model, and the fault input_filter_bypass
     - 298, 279
     - 306, 310
     - 285, 280
     - 6 %
   * - comparator_reset, decision, input_loop
     - 78, 166, 183
     - 311, 219, 190
     - 91, 160, 173
     - 5 %
   * - bias_wake, six crossings a corner
     - 91
     - 116
     - 99
     - 1 %
   * - the others
     - under 160 each
     - under 160 each
     - under 160 each
     - 5 %

4 Crossings
===========

``make crossings`` runs the block benches at four corners outside the
locked three, one run at a time through ``signoff sim bench/crossings.toml``:
ss at -40 C and 3.0 V with typical
passives (ss_cold_typ), ff at 85 C and 3.0 V (ff_hot_low), ss MOS with bcs
passives at -40 C and 3.0 V (ss_cold_bcs), and ff MOS with wcs passives at
85 C and 3.6 V (ff_hot_wcs). It ran once, on the schematic netlists as they stood just before the
sign-off commit (the input stage's loads still those of the first cut's
``input_loop``), and its figures against the rows are given below.
``int1_step`` was not part of that run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (bench)
     - ss_cold_typ
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - reference_current, uA (``bias_startup``)
     - 9.85
     - 11.86 (out)
     - 11.65
     - 8.83
   * - bias settling, us
     - 0.25
     - 0.33
     - 0.26
     - 0.24
   * - input_stability, % (``input_loop``)
     - 5.89
     - 9.34
     - 6.80
     - 6.13
   * - int1_stability, % (``int1_loop``)
     - 0
     - 0
     - 0
     - 0
   * - int2_stability, % (``int2_loop``)
     - 0.26
     - 0.81
     - 1.19
     - 0
   * - decision_time, ns (``decision``)
     - 1.61
     - 1.41
     - 1.60
     - 1.22
   * - powerdown_current, uA (``powerdown``)
     - 0.0003
     - 0.049
     - 0.0003
     - 0.061
   * - shifter delay, ns (``shifters``)
     - 0.84
     - 0.68
     - 0.84
     - 0.53
   * - shifter static current, nA
     - 1.4
     - 25.5
     - 1.4
     - 31.5

Every block works at every crossing. The reference misses the plan's
band of 8.6 to 11.8 uA at ff_hot_low (11.86 uA), as it does at ff_hot, and
stays listed under ``reference_current``. input_stability at ff_hot_low
(9.34 %) keeps less than the 20 % margin that the locked rows aim for.

5 Comparator threshold under mismatch
=====================================

``bench/comparator_offset.sp`` finds the comparator's input threshold by
two interleaved successive approximations over 56 cycles: before each
trial a prime of -5 uA or +5 uA sets the previous decision to 0 or 1, and
the trial level then steps towards the threshold by 2 uA, 1 uA and so on
down to 0.5 nA. The input is an ideal current source with 25 fF, an
estimate of the second integrator's copy output, whose output resistance
is not modelled. It reports the threshold after a 0 and after a 1, their
mean (the threshold) and their difference (the hysteresis). The first
trial is a warm-up and does not count, because the first decisions after
the release of reset read 1 at zero input where later ones read 0.
``make comparator_threshold`` runs its 30 fixed-seed mismatch samples at
tt through ``signoff sim`` (about 80 s a sample); the bench has no row, so
CI does not run it.

On the schematic at tt the nominal comparator reads a threshold of
+0.013 uA and a hysteresis of 0.485 uA (+0.255 uA after a 0, -0.230 uA
after a 1). Over the 30 samples the threshold reads a mean of +0.117 uA
and a standard deviation of 0.410 uA (3 sigma 1.23 uA, samples from -0.55
to +0.89 uA), and the hysteresis 0.486 uA with a standard deviation of
0.006 uA. The hysteresis comes from the latch's memory of the previous
decision, not from mismatch.

The smallest current from the second integrator that the locked decision
row assumes is the +-0.5 uA of ``decision_time``. In 14 of the 30 samples
the threshold after a 0 or after a 1 lies beyond 0.5 uA, so at that input
a sample can decide the wrong way: the decision time at +-0.5 uA is a
nominal figure, about the nominal threshold. In the loop the threshold is
an error at the quantizer input, which reaches the output shaped by both
integrators as the quantization error is (*A 3rd Order Low Power SI
Sigma-Delta A/D Converter for Voice-Band Applications*, section 2), and
moves the second integrator's mean state by the same current. The 3 sigma
spread with the hysteresis, about 1.5 uA, is 12 % of the 12.5 uA DAC step
into the second integrator. Its cost in headroom and SNDR is a question for
the model of the next step, which is not built yet; no whole-circuit run
has been made with comparator mismatch.

6 Sequencer
===========

The sequencer's RTL (``logic/sequencer.sv``) is unchanged. Its bench, reset
test, flow and gate-level netlist are described below. The figures of this
section come from ``signoff sim`` runs of the named bench (``logic`` and
``flow`` have no corners; ``powerdown`` at the named corner, analog blocks
on their schematics except the extracted first integrator).

6.1 Bench and views
-------------------

``bench/logic_tb.sv`` drives the sequencer and the real-number model of the
loop (the plan's ideal loop, no noise, 6 uA) as the chip's clock generator
does, with clk held low while pd is high. It checks five wake-ups, each over
100 counted edges, with the checks listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Holds
   * - entry
     - int_reset high, ready and dout low within 1 ns of pd rising
   * - reset_edges
     - int_reset high at counted edges 1 to 32 and low from edge 33
   * - ready_edge
     - ready low up to edge 49 and high from the edge after
   * - dout_held
     - dout low up to edge 49
   * - first_kept
     - dout after each edge from 49 on equals the decision registered on
       that edge, so the first kept output is the seventeenth decision
   * - decisions_vary
     - the kept decisions hold both levels, so a slip of one edge shows

The five wake-ups are: from power-up with the first edge one period after
pd falls (the far end of the window), from pd asserted in the middle of a
conversion with the chip's own release (pd 0.1 ns after the free-running
edge), from a release 1 ns before the first edge (the near end), from a
10 ns pulse of pd while the count runs, and from a 2 ns pulse after ready,
the clock running through both pulses. ``bench/logic.py`` runs the bench in
Icarus on the RTL and on the flow's routed netlist with the kit's Verilog
cell models (``-gno-specify``, because Icarus cannot read the models'
specify blocks), and adds up the failed checks and the outputs that were
ever unknown after reset was applied.

The RTL's asynchronous reset is written as an edge, which every RTL
simulator honours only on an event, so a pd that is high from time 0 leaves
every register unknown (section 2.3). An RTL run with pd high from time 0
gave 3 unknown outputs and 6 failed checks. The kit's flip-flop models reset on the level,
as the silicon does, and their gates carry an unknown from bit_d into the
dout register where the RTL's ``keep & bit_d`` hides it. The reset test
therefore keeps pd high from time 0 on the gate-level netlist only, and the
RTL run dips pd at 1 ns as the whole-circuit benches do. All 93 checks of
the three runs pass and no output is ever unknown. A copy of the project
with ready one edge early (``tests/faults/sequencer_ready_early.patch``,
rebuilt by ``make sequencer``) fails 30 checks, ready_edge and dout_held in
each wake-up of each run.

6.2 Release window
------------------

The first clk edge may follow the fall of pd by 1 ns to one period. The
flow uses ``sg13g2_dfrbpq_1``, whose recovery time in the kit's slow
Liberty is at most 0.80 ns over its table (0.24 ns at the slews of the
routed block). The SDC puts the fall of pd 1 ns before a clk edge, so the
flow times every flip-flop's recovery through the pd buffer tree, which
leaves 0.561 ns at the slow corner and 0.822 ns at the fast one. The bench
checks both ends of the window in logic. A release inside the recovery time
is outside the interface and is not simulated, because Icarus ignores the
models' timing checks.

6.3 Flow
--------

``flow/flow.py`` runs the stock OpenROAD flow of ``FLOW_HOME`` on the
sequencer (``flow/config.mk``, ``flow/sequencer.sdc``) with two cores and
a fixed seed, times the routed block with each of the slow and fast
libraries loaded alone, with the flow's parasitics and the SDC's 5 %
derate, and counts the router's violations, the antenna violations and the
kit's minimal KLayout DRC. The DRC's density rules (Activ, GatPoly, Metal1
to Metal5 and TopMetal) are left out of the count, since they hold for a
chip after its fill and a 110 um block cannot meet them. The block has
46 cells. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - slow
     - fast
   * - worst setup or recovery slack (ns)
     - 0.561
     - 0.822
   * - worst hold or removal slack (ns)
     - 0.457
     - 0.191
   * - router, antenna and DRC violations
     - 0
     - 0

Without the derate the worst slack at the slow corner reads 0.593 ns
instead of 0.561 ns, so the derate reaches the timing. The flow took
1.35 minutes of wall time, 1.5 minutes of CPU. ``make all`` runs it once
more into ``build/flow`` for the gate-level views.

6.4 Logic in the power-down current
-----------------------------------

``powerdown`` now runs the routed netlist of the sequencer, written as a
subcircuit of kit cells by ``flow/netlist.py`` (``build/flow/sequencer.sp``),
from its own branch of VDDD. signoff supplies all 15 kinds of cell in it
from the kit's SPICE netlist, as transistors (checked in ``cells.spice`` of
the run folder against the kit's file). The currents are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - powerdown.idd_ua (uA)
     - 0.0080
     - 0.00088
     - 0.391
   * - of it the sequencer (uA)
     - 0.0073
     - 0.00061
     - 0.359
   * - transient analysis (s)
     - 36.8
     - 58.7
     - 25.3

The sequencer's leakage is 0.36 uA at ff_hot, above the plan's 0.2 uA for
the logic, and the row's 2 uA is met with 1.6 uA to spare. With the
sequencer in d_cosim the same bench had read 0.0012, 0.00029 and
0.061 uA.

7 Real-number model of the loop
===============================

7.1 Equations
-------------

``model/modulator.sv`` follows the circuits as they are wired in the
analog top. In each integrator the two memory currents sum to the copier
sources' current at the summing node x, so a state X is taken as copier
b's current less its bias. In phi1 copier a samples the current into x
plus copier b's held state and holds minus the new state; in phi2 copier b
samples copier a. The input stage draws the input from the first summing
node (x1) and half of it from the second (x0.5), the DAC sources its high
level into both with the bit at 1 and sinks its low level with the bit at
0, and the first integrator's copy of copier b draws c1 X1 from the second
summing node. The comparator reads the copy of the second integrator's
copier a through phi2, and a positive current into it decides a 1. With u1
and u2 the net currents that raise each state in cycle n, the model is

.. code-block:: text

   u1      = i1(iin) + offset1 - dac1(bit)
   u2      = i2(iin) + offset2 - dac2(bit) + copy_gain X1 + copy_offset
   a       = -((1 - leak) X + (1 - settling) u) + n_phi1      (phi1, each integrator)
   bit     = (-a2 >= threshold after the previous bit)          (fall of phi2)
   X       = -a + n_phi2                                        (phi2)

where i1 and i2 are the input stage's output currents about the
characterised input with its incremental gain, after a one-pole delay, and
n are Gaussian draws from the model's own seeded generator. The bit steers
the DAC in the next phi1. rst_a follows int_reset at the fall of phi1, so
a phi1 sample is taken in cycle k only if int_reset was low before clk edge
k. The first decision after the release is taken on zero states at the
fall of phi2 after edge 32. In reset and in power-down every state is zero
and the bit is 0. Without a parameter file the model runs the plan's ideal
loop (levels +22.5 and -2.5 uA, c1 = 0.1574, c2 = 0.5, no noise).

The parameter file holds one ``name value`` a line in A, s and fractions,
and every one of its 24 names must be present. The parameters are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Meaning
   * - input_reference, input1_current, input2_current
     - characterised input and the input stage's currents into each summing
       node at it
   * - input1_gain, input2_gain, input_pole
     - incremental gain to each integrator at 100 kHz, and its group delay
   * - dac1_high, dac1_low, dac2_high, dac2_low
     - DAC levels into each summing node, sourced positive
   * - offset1, offset2
     - net current into each state not explained by the measured feeds
   * - leak1, leak2, settling1, settling2
     - state lost a cycle, and step left after a phase
   * - copy_gain, copy_offset
     - first integrator's copy into the second summing node
   * - threshold_after_zero, threshold_after_one
     - second integrator's state at which the comparator turns
   * - noise1_phase1 ... noise2_phase2
     - per-sample noise of each integrator in each phase, in-band equivalent

7.2 Characterisation
--------------------

``bench/characterise.py`` runs three decks through the corner's header and
netlist (the first integrator extracted) at the input being converted,
10 uA for the model bench and the converted input for the agreement, and
writes the parameter file. Nothing is reused from another run.

1. ``characterise_loop.sp`` runs the analog top's blocks, wired as in the
   top with their wire loads, converting the input for 40 cycles with a 0 V
   ammeter in every feed of a summing node. The DAC's levels and the input
   currents are the means at the end of each phi1. Each integrator's
   state is read through its copy, and the steps are fitted cycle by cycle
   to the measured input current, a constant and the state. The offset is
   taken over the longest stretch between two cycles with the same five-bit
   context, where the copy reads alike at both ends.
2. ``characterise_noise.sp`` freezes each phase (section 7.3) and gives
   the input stage's gain and delay, each copier loop's group delay (its
   linear settling over 22.4 ns gives the settling parameter) and the
   noise spectra.
3. ``characterise_comparator.sp`` is the search of section 5 cut to eight
   trials, whose last step is near 16 nA. Its thresholds are referred to
   the second integrator's state through the copy's gain and reset current
   from the loop deck. Its warm-up trial is not judged, because at ss_cold
   the first decision after the release of reset read 1 at -5 uA.

The supplies are on from the start in the loop deck. A first form of it
woke the blocks from power-down 0.3 us before the first phase, and the
input currents were still settling through the run: the input stage read
11.3 uA for 10 uA at tt, and the fits went astray (leak -1.7 % and 9.7 % at
ss_cold). Both the loop deck and the noise deck start the operating point
with gmin stepping (``noopiter``), because the first Newton attempt met a
singular matrix at ff_hot and at ss_cold.

In the model bench's run at tt (``signoff sim signoff/modulator.toml
model --corner tt``) the analysis took 188 s for the loop deck, 59 s for
the comparator and 33 s for the three noise states, 5.6 minutes of wall
time with the parsing; ss_cold took 6.6 minutes. The fit's leak is poorly
resolved: the copy's drain sits on the second summing node, whose voltage
moves with that integrator's input, and the residual of the first fit is
25 to 41 nA a cycle. The leak figures below therefore carry about 0.4 % of
uncertainty, and ``int1_step`` stays the measurement of the leak. The
offset's stretch takes the leak's share with it, so the pair sets the
model's balance as the transistors show it.

7.3 Noise estimate
------------------

ngspice has no periodic noise analysis, so the noise is an estimate from
``.noise`` in frozen phases. The phases stand still at the levels of phi1
or phi2, and the DAC's code at 1 or 0. The holding gate is tied to the
conveyor's drain through a noiseless 10 Gohm resistor, which gives it the
sampling copier's operating point and leaves it floating above 100 Hz.
Each device's spectrum at the sampling gate, from 1 kHz to 100 GHz, is
referred to the summing node by the gain of a test current at x at
100 kHz. What sampling does to each spectrum is then counted as follows.

* The integrator's own devices and the reference reach the state as the
  difference of two samples half a period apart, weight
  2 sin^2(pi f T / 2), so their low-frequency noise cancels.
* The input stage, the DAC and every other block enter in phi1 alone,
  with weight 1.
* The reference's share through the DAC is read from the DAC's high level
  through a noiseless 1 ohm resistor. It lies in and near the band (its
  density falls by 3 dB near 1 MHz), so consecutive outputs share it. The
  model therefore takes it as a slow relative error of both DAC levels, a
  first-order process with that density in the band and that corner,
  rather than as draws a sample: its effect is the relative error times the
  DAC's mean level, which equals the input.
* The photodiode's own noise is left out.
* The operating point starts with gmin stepping, and 1 Tohm from every
  node to ground (``rshunt``) keeps the matrix regular when a change of
  the circuit would leave the frozen phase without an operating point; its
  noise is below 0.2 fA/rtHz.
* The power folded into the band is the weighted density up to 160 kHz
  plus the density at each multiple of the clock times 320 kHz. Each
  per-sample draw of the model carries 64 times that power, so that its
  share in the band is the folded power.

The input-referred noise of the model bench is the first integrator's two
draws a cycle over 64, plus the second integrator's over 64 times
(pi/64)^2 / 3 / copy_gain^2, plus the reference's relative density over
160 kHz times the 10 uA level, through the input stage's gain.

7.4 Figures at the three corners
---------------------------------

The model bench ran at each corner in the sign-off of ``.ci/run`` on the
commit that ran ``convert`` at reltol 1e-4 again (section 2.27),
characterised at 10 uA, first integrator extracted, other blocks
schematic, noise seed 1. Its figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench)
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db, noise on (limit 54)
     - 54.99
     - 55.21
     - 54.14
   * - SNDR without noise, dB
     - 66.36
     - 67.73
     - 64.98
   * - input_noise_na (estimate, limit 3)
     - 6.54
     - 5.98
     - 7.12
   * - input stage at 10 uA, uA; gain; pole, ns
     - 9.989; 0.9931; 130.2
     - 9.994; 0.9905; 152.9
     - 9.947; 0.9947; 109.6
   * - DAC into x1, high / low, uA
     - 22.509 / -2.499
     - 19.182 / -2.129
     - 26.748 / -2.969
   * - DAC into x0.5, high / low, uA
     - 11.256 / -1.249
     - 9.592 / -1.065
     - 13.376 / -1.485
   * - offset1 / offset2, nA
     - -29.1 / 5.2
     - 12.3 / 6.5
     - -17.4 / 9.3
   * - leak1 / leak2, % a cycle (fit, about 0.4 % uncertain)
     - 0.15 / -0.06
     - -0.66 / -0.06
     - 0.11 / 0.00
   * - settling1 / settling2, %
     - 0.0049 / 0.0008
     - 0.0053 / 0.0020
     - 0.0036 / 0.0003
   * - copy_gain; copy_offset, nA
     - 0.1624; 635
     - 0.1812; 1709
     - 0.1572; 144
   * - comparator after a 0 / after a 1, nA at its input
     - 275 / -209
     - 147 / -275
     - 399 / -209
   * - noise a sample, x1 phi1 / phi2, nA
     - 38.5 / 30.5
     - 34.2 / 27.3
     - 42.5 / 33.7
   * - noise a sample, x0.5 phi1 / phi2, nA
     - 31.7 / 22.3
     - 28.4 / 19.7
     - 35.0 / 24.9

The first characterised model, before the changes of section 7.5, read
44.92, 46.30 and 43.78 dB, and 44.76 and 44.25 dB at tt with two other
seeds.

7.5 Noise near the clock, and what it cost the input tone
---------------------------------------------------------

The first characterised model missed the specification's 54 dB at every
corner (44.9, 46.3 and 43.8 dB at tt, ss_cold and ff_hot, ``signoff sim``
of ``model`` on the design before this section's changes). Without noise
it read 65 to 67 dB, so the noise set it: 20.7 nA in the band at tt
against the plan's 5.8 nA. Per sample over both phases at tt, the input
stage gave 135 nA, the reference through the copier sources 72 nA, the
copier sources and conveyor 47 nA, the reference through the DAC 26 nA, the
sampling and holding memories 22 and 21 nA and the DAC 10 nA. The input
stage's current density at the first summing node rose from 1.7 pA/rtHz at
100 kHz to 20 pA/rtHz at 20.5 MHz, where the regulation amplifier's input
noise drives the photodiode's capacitance, and the first integrator's
sampling folds it into the band. Its largest sources were the amplifier
load's bias diode ``xnab`` (mirrored ten times into ``xnal`` with 0.15 pF on
vna), ``xnal`` and ``xpam``. The plan's budget counted each copier's sampled
noise and the band's share of white sources, and no folding near the clock.

The design now keeps noise near the clock away from the integrators:

1. vna, the amplifier load's gate, carries 2 pF instead of 0.15 pF, so
   ``xnab``, ``xpab`` and ``xrab`` no longer reach the load near the clock.
2. The input mirror's outputs take their gates from mi through a low-pass
   of 200 kohm and 0.5 pF (0.45 pF with the larger gates of section
   2.34), near 1.5 MHz with the gates. Its resistor's own
   noise adds about 1 nA in the band.
3. Each consumer's gate line of the reference (ib_in, ib_i1, ib_i2) is held
   to VDDA by 2 pF in the bias block, about a 2 MHz corner with the
   consumers' diodes, so the reference's noise near the clock no longer
   reaches the copier sources.
4. The reference's noise through the DAC is modelled as a slow relative
   error of the DAC's levels (section 7.3), which it is; as draws a sample
   it had been counted at the levels' rms rather than at their mean.

The model bench's figures with these changes are given in section 7.4.
The frozen-phase estimate at tt then reads, per sample over both phases,
the copier sources 31 nA, the sampling and holding memories 24 and 21 nA,
the input stage 21 nA, the DAC 10 nA and the reference through the copier
sources 7 nA. The first integrator's own devices alone leave about 54.7 dB
at ff_hot, so the row's margin is set by the first integrator.

The mirror's output filter costs linearity, because its capacitor and the
outputs' gates draw their charge from mi, whose voltage is a nonlinear
function of the current, and because the gates' capacitance moves with
their voltage behind the filter's resistor. The trials, ``signoff sim`` of
``input_tone`` and ``model`` on the schematic blocks with the first
integrator extracted, are given in the following table (harmonics in dBc,
SNDR in dB; the mirror's devices 8/2 um unless noted).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Filter
     - input_tone, tt / ss_cold / ff_hot
     - model SNDR, tt / ss_cold / ff_hot
     - Kept
   * - none (the landed input stage)
     - -76.5 / -72.1 / -78.2
     - 44.9 / 46.3 / 43.8
     - no
   * - 50 kohm, 2 pF
     - -64.4 at tt
     - 55.0 / 55.8 / 54.5
     - no, the tone
   * - 200 kohm, 0.5 pF
     - -70.2 / -69.3 / -70.5
     - not run
     - no, the tone
   * - 330 kohm, 0.3 pF
     - -70.1 / -69.4 / -70.3
     - not run
     - no, the tone
   * - 330 kohm alone (the gates' capacitance)
     - -71.7 at tt
     - not run
     - no
   * - 100 kohm, 0.25 pF
     - -72.8 / -70.6 / -73.4
     - 55.1 / 55.3 / 53.7
     - no, the SNDR at ff_hot
   * - 200 kohm, 0.5 pF, mirror 4/1 um
     - -72.2 / -69.2 / -73.5
     - 54.5 / 55.6 / 54.3
     - yes
   * - the same, input stage of section 2.28 (sign-off run of section 7.4)
     - -72.2 / -69.4 / -73.6
     - 55.0 / 55.2 / 54.1
     - no, the offset row's draws (section 2.34)
   * - 200 kohm, 0.5 pF, mirror 6/1.5 um, start-up of section 2.33
     - -71.7 / -69.9 / -72.3
     - 55.0 / 55.7 / 54.4
     - no, the first integrator's settling and leak (section 2.34)
   * - 200 kohm, 0.45 pF, mirror 6/1.5 um, start-up of section 2.33
     - -72.0 / -70.1 / -72.6
     - 54.9 / 55.7 / 54.3
     - yes

Three more changes were tried and dropped. Storage capacitors 1.5 times
larger in the first integrator (19.6 um square) took its noise down by
1.8 dB, but ``int1_step`` then read a settling error of 0.42, 0.56 and
0.28 % at tt, ss_cold and ff_hot against 0.25 % (``signoff sim``,
extracted), since the copier settles as a single pole whose time constant
rose by 1.5; the drawn storage stays as it is. Twice the degeneration of
the first integrator's sources (every resistor of the cell 116 um long)
and of the DAC's units took the estimate down by only 0.4 dB together, and
source degeneration of ``xnal`` (15 kohm) raised the input stage's share
from 21 to 25 nA a sample at ff_hot, through the resistor's own noise.

The kept filter meets ``model_sndr`` at every corner, and ``input_tone``
reads -70.05 dBc at ss_cold against the project's -70 dBc with the
mirror and capacitor of section 2.34, where the input stage without the
filter already read -72.1 dBc; the row is met by 0.05 dB, with no margin
of the design. Its distortion, 1.2 nA of second harmonic at the
-6 dBFS tone, would take the model's 55.6 dB at ss_cold to about 55.4 dB
if the model carried it, which it does not. A wider margin on both rows
needs less of the first integrator's own noise, which means a larger
storage capacitor with a copier that settles faster (a wider memory
switch); that belongs to the repair of the first integrator's switches
and dummies.

7.6 Agreement with the transistors
----------------------------------

``bench/loop_model.py`` runs the model with the real sequencer from the
same power-down, release and clock timing as ``convert`` (pd falls at
300 ns, the first clk edge one period later) and returns the 256 outputs
after ready. ``convert`` calls it after the whole circuit's run, with the
blocks characterised at the same corner and input and no noise, and prints
the difference of the two means as agreement_pct. In the sign-off run of
section 7.4 it read the ones below (first integrator extracted, other
blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner, input
     - Model ones
     - Transistor ones
     - Model less transistors, % of span
   * - tt, 6 uA
     - 87
     - 86
     - +0.49
   * - ss_cold, 6 uA
     - 97
     - 95
     - +0.98
   * - ff_hot, 6 uA
     - 76
     - 77
     - -0.49
   * - tt, 1 uA
     - 36
     - 36
     - 0.00
   * - tt, 10 uA
     - 128
     - 128
     - 0.00
   * - tt, 19 uA
     - 219
     - 219
     - 0.00

One output in 256 is 0.49 % of span, so the row's +-1 % allows two. At
ss_cold the model gives two more ones than the transistors, the row's
whole margin. The conversion error at 6 uA, 3.89 % at ss_cold and 4.90 %
at ff_hot on transistors, comes from the DAC's levels, which the reference
carries (section 2.19), and the model follows it.

7.7 Planted fault in the input stage
------------------------------------

``tests/faults/input_filter_bypass.patch`` leaves the three output devices
of the input mirror on mi, the diode's own node, instead of the filtered
line mo, as if their gates had not been moved when the filter was added.
The regulation amplifier's noise near the clock then reaches both
integrators. On a copy of the project with the patch, the model bench
(``signoff sim signoff/modulator.toml model`` at the three corners, first
integrator extracted, other blocks schematic, the input stage of section
2.28) read 49.29, 50.97 and 48.61 dB at tt, ss_cold and ff_hot against
54.99, 55.21 and 54.14 dB on the clean design, and the input-referred noise
12.0, 10.0 and 13.7 nA against 6.5, 6.0 and 7.1 nA. The sign-off's
``[[fault]]`` entry expects ``spec:model_sndr`` to fail.


7.8 The model's SNDR at ff_hot with the new dummies
---------------------------------------------------

With the dummies of section 2.29 the model at ff_hot (``signoff sim``,
first integrator extracted) read 53.70 dB against 54.14 dB before, and
64.98 dB became 65.58 dB without noise. The input-referred noise stayed at
7.12 nA and the fitted leak1 rose from 0.11 to 0.38 %. For the -6 dBFS tone
(3.54 uA rms) that noise alone sets 53.9 dB, and with the run's
quantisation noise 53.6 dB, so the row sits on its limit at ff_hot by
design. One record of 16384 outputs holds 128 bins in the
band, so its noise power is known to about 9 % (0.4 dB) for one seed, and
any change of the loop moves the fixed-seed figure by that much. The
54.14 dB of the previous sign-off lay inside that spread. With 66 uA
copier sources (section 2.30) the same run read 53.86 dB and 7.34 nA. The
row stood in ``signoff/pending`` on that design. The first integrator's
sampled noise sets its margin, and the settling row of section 2.30
bounds that noise from the other side.

The sign-off run of ``.ci/run`` on this design read 54.43, 55.86 and
53.70 dB at tt, ss_cold and ff_hot (65.52, 66.69 and 65.58 dB without
noise, 6.55, 5.98 and 7.12 nA of input noise), and the agreement at 6 uA
0.00, +0.49 and 0.00 % of span.

The sign-off run of ``.ci/run`` on the design with the enlarged reference
of section 2.31 (model, first integrator extracted, other blocks
schematic) read 55.04, 55.32 and 53.92 dB at tt, ss_cold and ff_hot
(66.73, 66.17 and 62.53 dB without noise, 6.46, 5.88 and 7.03 nA of input
noise, 6.72 nA of it the first integrator's at ff_hot), and the agreement
at 6 uA +0.49, +0.49 and 0.00 % of span. The SNDR without noise at ff_hot
fell by 3 dB with the new reference, and why was not analysed. The input
filter's planted bypass read 48.58 dB at ff_hot in the same run, but the
row already fails on the clean design, so the sign-off counts no catch.

With the start-up of section 2.33, ``signoff sim`` of ``model`` at
ff_hot on the design before that section and on that one gave the same
characterised parameters to four figures, save the first integrator's
fitted offset (-3.55 and -3.68 nA) and leak (0.3800 and 0.3785 %), and
these alone moved the figure without noise from 62.53 to 65.03 dB. The
loop's pattern at the tone is that sensitive to its balance, and the 3 dB
fall with the enlarged reference was likely of the same kind, though that
was not run apart. With the input mirror of section 2.34 as well, the
sign-off run of ``.ci/run`` (model, first integrator extracted, other
blocks schematic) read 54.94, 55.72 and 54.34 dB at tt, ss_cold and
ff_hot (66.24, 67.25 and 64.62 dB without noise, 6.40, 5.82 and 6.96 nA
of input noise), and the agreement at 6 uA 0.98, -0.49 and 0.00 % of span
(section 2.34). The row is met at ff_hot by 0.34 dB, about 0.5 dB above
the 53.6 to 53.9 dB that the noise and the quantisation set and inside
the record's spread, so it is met by this record and not by a margin of
the design. It has left ``signoff/pending``, and in the same run the
planted bypass of the input filter read 50.38, 51.87 and 49.52 dB at tt,
ss_cold and ff_hot, so the sign-off counts it caught by ``model_sndr``.

8 Planted fault in the comparator's power-down
==============================================

``tests/faults/comparator_clamp_on_n.patch`` draws the comparator's
power-down clamp ``xoin`` on n, the gain stage's input, instead of in, a
slip of one letter. In power-down ``xon`` pulls n to VDDA at the same time,
so the two switches conduct from VDDA to vss while pd is high, and in is
left unclamped. The switch is off while the modulator converts, and the
``decision`` bench at tt read the same figures with and without the patch
(0.578 ns to the bit, 1.289 ns to the DAC's level), so the fault is aimed at
the ``powerdown`` bench, whose runs take 30 to 60 s of analysis. On a copy of
the project with the patch, ``signoff sim signoff/modulator.toml powerdown``
at the three corners (first integrator extracted, other blocks schematic)
read 207.2, 164.5 and 253.6 uA at tt, ss_cold and ff_hot against 0.0080,
0.00088 and 0.391 uA on the design, against the specification's 2 uA. The
sign-off's ``[[fault]]`` entry expects ``spec:powerdown_current`` to fail.
