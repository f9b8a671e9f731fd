.. ============================================================================
.. design_review.rst  Review findings on the modulator plan
.. ============================================================================

=============================
Design review of the plan
=============================

1 Findings
==========

The plan is the document *Switched-Current Delta-Sigma Modulator:
Architecture*. It was reviewed before design work by readers who had no part in it and
worked concrete cases through it at the worst corner. Every finding below was
folded into the plan. The table gives each finding's failing case, its
severity, the fix (or the reason for none) and the bench or row that covers
it. Where the covering part is later work, the entry says "not yet built" and
the item stands in ``signoff/pending``.
Every figure below comes from the schematic netlists, with estimated wire
loads, in the sign-off run of ``.ci/run`` (``signoff run
signoff/modulator.toml``), except where an entry names a ``signoff sim``
run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold with rsil at wcs a strong-inversion reference runs 14 to
       16% low, so the DAC top falls near 19.3 uA and inputs above it read
       full scale with both integrators pinned.
     - High
     - Weak-inversion beta-multiplier on rsil (``circuit/bias.sp``), whose
       tempco cancels the PTAT slope. The span is never narrowed.
     - ``bias_startup`` (project row ``reference_current``, the plan's
       spread of -14% to +18%). The schematic reads 8.53 uA at ss_cold and
       11.89 uA at ff_hot, just outside it, so the row is pending: the
       rsil sheet spread alone is +-14%. Span-top (20 uA) and overload
       rows: not yet built.
   * - R2
     - 6 uA at ss_cold with the reference 15% low read 5.3% of span off,
       and offset plus one count took a third of reset states past 6%.
     - High
     - Weak-inversion reference, systematic offset held below 0.03 uA by
       the pedestal and its removal from one mirror and by the -2.5 uA level
       taken from the 25 uA unit.
     - ``conversion`` at every corner (``convert``).
   * - R3
     - Offset taken at mid-span counts the reference's gain spread (+1.5 and
       -2.0 uA at the plan's corners).
     - High
     - Offset is the INT1 drift at zero input with the DAC code at one in
       ten, where every reference-derived current cancels.
     - ``offset`` (30 mismatch samples).
   * - R4
     - Copier bias, conveyor bias and the holding copier's noise took INT1
       to 6.0 to 6.4 nA, so SNDR fell to 53.1 to 54.6 dB at ff_hot.
     - High
     - Every noise-carrying current source is degenerated with rppd. The
       characterised model then showed noise near the clock folded into
       the band (43.8 to 46.3 dB), so the input mirror's outputs are
       filtered, the reference's gate lines are held to VDDA by 2 pF, and
       the amplifier load's gate carries 2 pF (design notes, section 7.5).
     - ``model_sndr`` at every corner (``model``), with each copier's,
       the DAC's, the input stage's and the reference's noise from
       ``.noise``; the planted fault ``input_filter_bypass`` fails it.
   * - R5
     - 4.7 pF of photodiode and pad on a mirror input of 1/gm gives a
       57 to 84 ns pole that moves with signal, HD2 -50 dBc at -6 dBFS.
     - High
     - Grounded-gate regulated input with loop gain of 30 or more.
     - ``input_stability`` (``input_loop``), ``input_tone`` (unmet at
       ss_cold, listed in ``signoff/pending``) and the model's input gain
       and pole (``model``, 110 to 153 ns with the output filter).
   * - R6
     - Running phases in power-down draw about 149 uA from the clock pins,
       and the d_cosim sequencer draws nothing.
     - Medium
     - The clock generator holds phi1, phi2 and clk low while pd is high,
       and ``phase_gate`` gates both phases with pd_a as well.
     - ``powerdown_current`` (``powerdown``, clocks stopped), with the
       sequencer's routed netlist as kit cells on its own VDDD branch: 0.0080,
       0.00088 and 0.391 uA at tt, ss_cold and ff_hot, of which the
       sequencer draws 0.0073, 0.00061 and 0.359 uA (``signoff sim``; design
       notes, section 6.4).
   * - R7
     - A floating iin rises to VDDA + 0.31 V under light in power-down.
     - Medium
     - An hv PMOS ties iin to VDDA while pd_a is high.
     - ``convert`` starts from a long power-down with light
       (``bias_startup``, ``ready_time``, ``conversion`` rows).
   * - R8
     - int_reset fell mid-phi1 after edge 32, so only fifteen decisions were
       discarded and the first sample after reset got at most 11 ns.
     - Medium
     - ``phase_gate`` retimes int_reset to rst_a at the next fall of phi1,
       and the sequencer raises ready on edge 49 with the first kept output.
     - ``wakeup`` (first kept output, 32 reset edges) and ``ready_time``.
       The model keeps the same release (design notes, section 7.1).
   * - R9
     - One output moves a 256-output mean by 0.49% of span, so a 1%
       agreement row is within quantisation of two runs 100 nA apart.
     - High
     - Model DC error within 20 nA, its parameters taken at the converted
       input, the same reset state and release timing, no noise for this
       row.
     - ``agreement`` (``convert``: the whole circuit and the model,
       characterised at the same corner and input, in one run; design
       notes, section 7.6).
   * - R10
     - An offset total of 1.85% of span fails a 30-sample 3 sigma estimate
       one time in five.
     - Medium
     - Random 3 sigma held inside the limit by the input mirror's area,
       which sets most of it (design notes, section 2.34).
     - ``offset`` (30 mismatch samples): mean 0.14% and 3 sigma 1.33% of
       span at tt on the schematic.

2 Second reading of the plan
============================

A second reading of the plan and the specification found three more cases.
Each was checked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A chip that registers pd on the gated clk stops that clock and never
       wakes. A clock gate one cycle slow puts ready at 50 T = 2.441 us.
     - High
     - pd is registered on the free-running clock from which clk is gated,
       and the first clk edge follows the fall of pd by at most one period.
       Every whole-circuit bench drives pd and clk that way
       (``bench/clockgen.sp``).
     - ``ready_time`` (``convert``: 2.393 us at every corner, schematic),
       ``wakeup``.
   * - S2
     - The comparator regenerates at the fall of phi2, 1 ns before phi1
       rises, and no budget held its decision and the DAC's switching.
     - Medium
     - The comparator amplifies continuously through phi2 and only latches
       at its fall. The budget is 2.1 ns from the fall of p2 (phi2 after
       the phase gate) to the DAC within 0.1% of its new level, since p1
       rises 1 ns later and INT1 needs 22.3 ns of its 23.4 ns phase. At
       +-0.5 uA from INT2 the schematic takes 1.29, 1.62 and 1.20 ns at
       tt, ss_cold and ff_hot (``decision``). In ``signoff sim`` runs of
       ``decision`` at a fixed +-50 nA the latched bit did not follow the
       input at any corner, since that input lies
       within the comparator's offset, so the bench cannot place the input
       that close to the threshold. The whole circuit's loop does: the
       worst change of the bit after p2 falls over a conversion at 6 uA
       took 0.688, 0.755 and 0.642 ns, leaving the DAC its 1.0 ns.
     - Project rows ``decision_time`` (``decision``) and
       ``decision_in_loop`` (``convert``, every change of the bit over the
       conversion); ``int1_step`` takes the DAC bit from the real
       comparator.
   * - S3
     - The input loop's damping falls as its current rises, so a step from
       the dark passes while full scale rings.
     - Medium
     - The 1 uA step is run from 0 uA and from 19 uA, and the larger
       overshoot is reported.
     - ``input_stability`` (``input_loop``): 7.44%, 4.12% and 9.15% at
       tt, ss_cold and ff_hot on the schematic, the step to 20 uA setting
       the figure at tt and ff_hot.

3 Review of the first cut
=========================

The first cut was reviewed block by block, and its sign-off was rerun on a
clean clone (*Review of the first cut*, section 2 for F1 to F8, section 3
for F9 to F14). Each finding was fixed at its cause, and no limit was eased.
The table gives the failing case, its severity, the fix and the run or row
that covers it. Figures name their run. Unless an entry says otherwise they
come from the schematic netlists with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The sign-off took 76 minutes on 8 cores and ``convert`` 71 minutes at
       ss_cold, because the d_cosim sequencer makes ngspice force trtol to 1
       on the whole circuit.
     - High
     - ``set xtrtol=7`` in every deck with an XSPICE device (``convert``,
       ``powerdown``, ``wakeup``), which restores the truncation tolerance of
       every other deck. Looser values were tried and stopped in the
       photodiode's junction (design notes, section 2.15). The runs at
       ss_cold were still two to seven times as long as at tt, because
       Sparse 1.3 spent most of them factoring; ``convert``, ``overload``
       and ``int1_step`` now use KLU (design notes, section 2.22).
     - Design notes, sections 2.15, 2.22 and 3: full-length runs of the old
       and the new deck, and the bench times of the sign-off runs.
   * - F2
     - The reference's start-up is armed only by pd_a, so a VDDA ramp with
       pd low, or VDDA rising before VDDD, leaves it off for good.
     - High
     - A leaker (``xnlk``, 0.45/100 um, gate pd_b) pulls the start-up sense
       node low whatever state the core is in, and is off in power-down. The
       sense pull-up was made four times stronger, so the running core still
       turns the kick off. The README's power-sequence rule is withdrawn.
     - Project row ``startup_any_state`` (``startup``), every corner.
   * - F3
     - ``bias_error_pct`` read one branch, the DAC sink.
     - Medium
     - ``convert`` takes the worst of the five sinks and of both
       integrators' copier sources, each averaged over one period.
     - ``bias_startup`` (``convert``), every corner.
   * - F4
     - ``input_loop`` loaded the input stage with stand-in diodes on an
       ideal 60 uA source.
     - Medium
     - The input stage is loaded by the real integrators, biased from the real reference and clocked through the phase gate. The step response is the difference of two runs that differ only by the 1 uA step, so clock feedthrough cancels; the loop gain and pole come from an AC analysis at the reset operating point, where both outputs run into the dump copier.
     - ``input_stability`` (``input_loop``), every corner.
   * - F5
     - ``shifters`` had no row, so the sign-off never ran it.
     - Low
     - The shifters bench's figures get project rows at every corner: ``reset_retiming`` (rst_a falls at the next fall of phi1), ``shifter_delay`` (at most 5 ns, half of the 10.7 ns left before phi1 falls) and ``shifter_static_current`` (at most 100 nA, the level shifters' share of the power-down budget).
     - ``reset_retiming``, ``shifter_delay`` and ``shifter_static_current`` (``shifters``).
   * - F6
     - The leak was fitted from closed-loop decisions, the fit moved with the
       stimulus, and a 0101 limit cycle broke it.
     - High
     - ``int1_step`` now measures the leak directly: the memory currents of a
       state held near +15, 0 and -15 uA under a DAC pattern whose mean
       cancels the input (the light is set to the reference current), over
       43 cycles. The run near zero gives the drift, and the worse sign is
       reported. Its tests use synthetic states of known leak of each sign.
     - ``int1_leak`` (``int1_step``), every corner.
   * - F7
     - The first integrator's conveyor was suspected to leave saturation at
       ss_cold, raising the leak.
     - High
     - Measured first (design notes, section 2.16): at ss_cold the conveyor
       kept 0.115 V above its saturation voltage at 47 uA, and the leak per
       transfer was at most 0.08 %, so the 0.888 % came from elsewhere
       (F6, F8, F11). x was still lowered to about 0.94 V by the replica
       (``xmvx`` 3.5/2 um), which leaves at least 0.19 V on the conveyor and
       0.17 V on the holding memory at 92.5 uA at ff_hot.
     - ``int1_leak`` (``int1_step``); the margins of section 2.16.
   * - F8
     - The settled reference run stretched phi1 only, so copier b's
       settling error cancelled out of ``settle_pct``.
     - Medium
     - The reference run stretches both phases, each copier's error is the
       unsettled current into x at the end of its own phase, and the worse
       copier is reported.
     - ``int1_settling`` (``int1_step``), every corner.
   * - F9
     - The comparator's output latch may not load its decision at the
       release of reset.
     - Low
     - The output latch's reset is held until phi2 rises after the release of rst_a (a set-reset hold on rst_b from its own phi2 inverter), so the first decision loads a latch that is already free.
     - Project row ``latch_loads`` (``comparator_reset``), every corner.
   * - F10
     - The sequencer's release of pd against the next clk edge can break
       the flip-flops' recovery time.
     - Low
     - An interface window from 1 ns to one period, stated in the README.
       The flip-flop that the flow uses (sg13g2_dfrbpq_1) has a recovery time
       of at most 0.80 ns in the kit's slow Liberty, and the SDC puts the
       release 1 ns before the first edge, so the flow times it through the
       pd buffers.
     - ``flow_setup`` (recovery slack 0.561 ns at slow, 0.822 ns at fast) and
       ``logic_bench`` (releases 1 ns and one period before the first edge);
       design notes, section 6.2.
   * - F11
     - The second integrator's conveyor leaves saturation inside the span,
       so x2 follows the state and with it the first integrator's copy.
     - High
     - Confirmed at 16 uA: 0.036 V below saturation at tt and 0.053 V at
       ff_hot, with 0.4 to 3.8 % of leak a transfer. The conveyor and its
       replica are four times wider (40/1 um, near weak inversion) and x2 is
       lowered by the replica (``xmvx`` 3.5/2 um). The dump copier's memory
       is twice as wide (8/2 um) for its 76 to 114 uA.
     - ``int2_stability`` (``int2_loop``); the margins of section 2.16.
   * - F12
     - A VDDA dip while converting leaves the reference dead while ready
       stays high.
     - High
     - The leaker of F2 rearms the start-up after the dip.
     - ``startup_any_state`` (``startup``), dip case.
   * - F13
     - The wake-up rows could not see ready one edge early.
     - Medium
     - bit_d holds 1 0 1 0 1 1 0 1 1 0 0 1 0 1 1 0 on counted edges 44 to 59, so a kept output one edge early or late fails ``first_kept_output``, and the project row ``ready_edge`` holds ready within 49 periods plus or minus 1 ns.
     - ``first_kept_output`` and ``ready_edge`` (``wakeup``), and
       ``logic_bench``, which the planted fault ``sequencer_ready_early``
       (ready one edge early) fails in 30 checks.
   * - F14
     - ``decision`` and ``offset`` used ideal loads and drivers.
     - Medium
     - ``offset``: the DAC's bit now comes from a comparator latch of its own, its input forced to +-5 uA; at tt without mismatch the reading moved from -0.150 % to -0.193 % of span (design notes, section 2.21). ``decision``: not yet built. A deck with the real integrators, dump copier and second integrator's copy, and DAC copies held at each code on the same lead voltages, read 1.5 to 4.6 ns at tt from the fall of p2 to 0.1 % of the held copy, 1.9 to 2.4 ns even where the bit did not change, because the leads step when p1 rises (design notes, section 2.20). The row's criterion has to be restated for real loads first, so ``decision`` keeps its stand-in loads until then.
     - ``offset`` (30 samples at tt); ``decision_real_loads`` is listed in ``signoff/pending``.

4 Review of the corners and layout
==================================

The landing that closed corners and mismatch and drew the first integrator
was reviewed, and its sign-off was rerun on a clean clone of a slower
machine of the project's kind (*Review of the corners-and-layout landing*,
section 2). The table gives each finding's failing case, its severity, the
fix and the run or row that covers it. The last entry is not a finding of
that review but the second planted circuit fault, kept here with the case
that it guards.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - On the slower machine ``.ci/run`` ran 136 minutes and failed;
       each ``convert`` run took about 65 minutes of analysis.
     - High
     - ``convert`` prints the agreement itself, so one whole-circuit run a
       corner serves the conversion, wake-up and agreement rows. Every deck
       prints ``rusage all``. KLU in ``input_loop``, ``int1_loop``,
       ``int2_loop``, ``startup`` and ``offset``. reltol 1e-3 halved
       ``convert`` with the same figures, but stopped four of its six runs
       in a sign-off, at points that moved with the netlist, and was
       withdrawn, and chgtol 1e-13 stopped its runs alike. ``int1_step``
       runs each state's step history once, and ``offset`` and ``startup``
       lost what their readings do not use. The last sign-off took
       480 CPU-minutes, 30 minutes for its longest run and 82 minutes of
       ``.ci/run``, so the budget of 250 CPU-minutes, 20 minutes a run and
       50 minutes is still missed (design notes, sections 2.24 to 2.27,
       2.30 and 3).
     - The analysis time of each run in the sign-off of ``.ci/run``
       (design notes, section 3; ``make times``); the budget stands in
       ``signoff/pending``.
   * - G2
     - The first integrator meets its leak only through y's wiring
       capacitance (-0.75 % a cycle on the schematic at tt).
     - High
     - Each dummy's gate comes from its own inverter on the switch's gate,
       so the dummy turns on after the switch opens. The dummies are half
       the switch's width, which cancels the held charge (static leak
       -0.03 % at tt against -0.93 % for full-size dummies, schematic),
       and the cell is redrawn (design notes, section 2.29).
     - ``int1_leak`` (``int1_step``): extracted in CI, schematic by
       ``signoff sim --schematic`` at three corners, extracted at ff_hot
       with y's wiring halved and doubled (section 2.29); DRC, LVS and
       ``floating_dummy`` in ``signoff/integrator1.toml``.
   * - G3
     - The settling row's step is the release of reset, not the DAC's
       switching at the loop's timing.
     - Medium
     - The DAC's bit comes from a comparator latch of the bench's own, and
       steps copier a by 2.5 times the reference from held states near
       +15 and -15 uA, with one cycle stretched in the reference runs. The
       step from +15 uA leaves copier a near its lowest current, where it
       misses 0.25 % at ss_cold (design notes, section 2.30). Memories at
       a higher overdrive with less storage met it extracted (0.241 %) but
       missed the leak row at ff_hot (0.573 %), so the cell keeps its sizes
       (section 2.32).
     - ``int1_settling`` (``int1_step``), listed in ``signoff/pending``
       at ss_cold; ``decision_real_loads`` leaves the list, since the
       DAC's settling into the real loads is inside this figure.
   * - G3 (model)
     - The model's settling parameter would come from the same step.
     - Medium
     - The model keeps each copier's settling from its loop's group delay
       in a frozen phase, the linear settling at the copier's bias; the
       design notes (section 2.30) say what it leaves out.
     - ``model`` (settling1 and settling2 per corner).
   * - G4
     - The reference's gain under mismatch is judged nowhere.
     - Medium
     - ``make dac_mismatch`` runs the DAC's levels in 30 mismatch samples
       at tt. With the first core, 3 sigma moved the 6 uA reading by
       1.35 % of span, which would take ff_hot to 6.25 %. The core pair is
       now four times larger and every bias sink 8/4 um: 0.77 % with the
       present draws. The input stage's own draws take 3 sigma to 1.80 %
       with its mirror at 6/1.5 um, 2.71 % at 4/1 um (design notes,
       sections 2.31 and 2.34).
     - ``make dac_mismatch`` (outside CI); ``conversion_mismatch`` in
       ``signoff/pending``.
   * - G5
     - The photodiode sits at 0.8 to 1 V of reverse bias (about 5 pF), and
       ``input_stability`` kept little margin at ff_hot.
     - Low
     - ``input_loop`` reads the regulation loop at the mirror's input side,
       and the common-gate device's source resistor is doubled: 5.5 % at
       ff_hot against 10 %, a margin of 45 % (design notes, section 2.28).
       The datasheet states the junction's bias and capacitance at each
       corner (section 3).
     - ``input_stability`` (``input_loop``).
   * - G6
     - ``overload_recovery`` resolves one output in 128 against 1 %.
     - Low
     - The datasheet states that 0.977 % is one output in 128, so the row
       cannot tell a perfect recovery from one count off (section 7).
     - ``overload_recovery`` (outside CI, ``make overload``).
   * - Fault
     - A power-down switch drawn on the wrong net is seen by no row that
       converts, since the switch is off while the modulator runs.
     - Medium
     - The planted fault ``comparator_clamp_on_n`` draws the comparator's
       clamp of in on n, which xon pulls to VDDA in power-down, so the two
       switches conduct across the supply while pd is high (design notes,
       section 8).
     - ``powerdown_current`` (``powerdown``): 207.2, 164.5 and 253.6 uA
       at tt, ss_cold and ff_hot on the planted copy against 0.0080,
       0.00088 and 0.391 uA on the design (``signoff sim``); the faults
       check in CI.

5 Bias at the crossings of the ranges
=====================================

The following finding came from a run at a crossing of the specification's
supply and temperature ranges that no sign-off corner covers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Slow transistors, 85 C, 3.0 V: consumers' bias 2.06 % off at 1.5 us
       (``signoff sim``).
     - High
     - Kick into vbn; vna boost in the input stage (design notes, section
       2.33).
     - Project row ``bias_wake``, 18 crossings: 0.44 % at worst.
