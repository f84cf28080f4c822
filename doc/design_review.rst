Design review
=============

The plan was reviewed before any circuit existed, from the specification and the plan alone.
Each finding below is a failing case that the review worked by hand, the fix that went into the
plan, and the test or run that now covers it. Findings R11 and R12 come from a second reading of
the plan and were checked against the first-cut circuit by the runs named beside them. Findings R13
to R19 come from a review of the first-cut circuit, read as waveforms and run at clock phases, mode
changes, crossings and under mismatch. Findings R20 to R27 come from runs of the built macro on
decks outside the project (VDDA steps and sags, every count, supply rejection, new corners for the
model, the kit's extra DRC decks), and R28 to R31 from a review of the plan that answers them.
R32 to R37 come from a review of the plan for the trim and the drawn macro, and R38 to R45 from
runs of the macro after the supply work, outside the project's benches, and R46 from a reading
of the datasheet against those runs. "Not built yet" marks a test that belongs to a later stage
of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Cc returned to the midpoint of the inverting half gives a positive loop through Cc and
       right-half-plane poles (a hand model put a closed-loop pair at +3.0 +/- j24.5 MHz).
     - serious
     - Cc returns to the midpoint of the non-inverting (vref) half, whose upper device drains into
       the first-stage output.
     - ``benches/loop.sp`` prints ``loop_sign`` and ``phase_lf_deg`` beside the margins.
       ``benches/ring.sp`` steps the closed loop by 10 mV with and without the line, and the
       project's row ``ring`` holds its overshoot to 20% at every corner. The planted fault
       ``tests/faults/cc_inverting_midpoint.patch`` moves Cc to the inverting midpoint and must
       fail ``pm_loaded``.
   * - R2
     - Cc of 0.5 to 1 pF against a weak-inversion pair puts the crossover at 22 to 95 MHz, and the
       loaded margin falls below 50 degrees over most of the planned box.
     - serious
     - gm2 Cc^2 / (gm1 C1 (Cc + CL)) of 2.5 or more at ff_hot: tail 6 to 10 uA, Cc 1.5 to 2.5 pF,
       sink 80 to 100 uA.
     - ``benches/opinfo.sp`` (``make opinfo``, schematic only, since the drawn buffer's devices
       are renumbered) prints ``gm1_us``, ``gm_up_us``, ``gm2_us`` and ``c1_ff`` at every corner;
       ``benches/loop.sp`` prints ``pm_loaded_deg`` and ``pm_unloaded_deg``. The crossings are in
       ``doc/crossings.rst``.
   * - R3
     - A pfet_01v8 load leaves the pair's drains below the tail node for a 1.1 V input at ss_cold.
     - serious
     - pfet_01v8_lvt load and output device, standard-Vth series switches.
     - ``benches/follow.sp``, row ``follow_tt``: largest ``|vline - vin|`` over 0.8 to 1.25 V,
       2 mV or less at tt; row ``follow`` over vref plus and minus 75 mV at every corner. The
       crossings, fast and slow at 85 C and 1.62 V among them, are in ``doc/crossings.rst``.
   * - R4
     - A start-up arm that is high in the sequencer's reset state pushes microamps into the clamps
       in power-down.
     - serious
     - The sequencer drives ``stup_rel``, low in reset, and the switches form
       arm = en and not pd and not stup_rel on VDDA (later also armed while ``det`` is low, R43).
     - ``benches/pd.sp`` holds the routed sequencer's cells in reset with ``pd`` high and ``en``
       low and then high. Row ``ipd``.
   * - R5
     - The power-down current left out VDDD, where clocked flops draw microamps.
     - serious
     - ``ipd`` counts VDDA and VDDD, ``pd`` gates the clock ahead of the flops, 14 flops or fewer.
     - ``benches/pd.sp`` measures both supplies with the clock at 10 MHz and the routed sequencer
       as the kit's cells from the flow's netlist. Row ``ipd``.
   * - R6
     - A 1.62 V control on an inverter at 1.98 V leaks microamps at ff_hot.
     - serious
     - Every signal between the supplies passes a cross-coupled level shifter.
     - Row ``ipd`` runs ``benches/pd.sp`` at VDDD of 1.62 V and 1.98 V.
   * - R7
     - Start-up armed only inside a clocked window leaves the core at zero after a late VDDA ramp or
       a VDDA dip, while ``ready`` rises.
     - serious
     - ``arm`` holds on VDDA until the sequencer releases it after a synchronised ``ref_ok``, and a
       falling ``ref_ok`` drops ``ready`` and re-arms.
     - ``benches/startup.sp`` in four parts, rows ``startup`` and ``startup_parts``: VDDA ramps of
       1 us and 20 us with ``en`` high, ``en`` with VDDA up, re-enable 50 ns after a drop, and a
       power-up whose clock starts late; ``make startup-slow`` runs the slow ramp over 100 us
       outside CI. ``benches/modes.sp`` dips VDDA after
       ``ready`` (R14).
   * - R8
     - An ``en`` low pulse of 50 ns between clock edges is never sampled, while the clamps collapse
       the core.
     - serious
     - The sequencer is reset by ``pd`` or not ``en`` at once and released through a synchroniser.
     - ``rtl/menbias_seq.sv`` has the asynchronous reset. ``benches/modes.sp`` takes ``en`` low
       for 20, 50, 90 and 150 ns after ``ready`` on transistors (rows ``modes_ready_invalid`` and
       ``modes_recovery``). ``benches/seq_tb.sv`` runs the RTL inside the model in Icarus (row
       ``seq_bench``) with ``en`` low and ``pd`` high for the same widths at four placements
       against the clock edges, before ``ref_ok``, while counting and after ``ready``.
   * - R9
     - The stock flow reads only the typical Liberty, so the slack would be typical with no derate.
     - serious
     - The flow script sets the slow and fast corners with a 5% derate.
     - ``flow/run.sh`` runs the stock OpenROAD flow at the slow and fast corners, and
       ``flow/constraint.sdc`` sets the 5% derate. Rows ``seq_slack`` and ``seq_violations``.
   * - R10
     - At a 0.5 V column at ff_hot two Vdsat of 0.2 V and 0.1 V of margin leave nothing.
     - minor
     - Vdsat of mirror and cascode each 0.15 V or less at ff_hot's current.
     - Row ``iout`` at ``vcol`` 0.5 V at every corner (``benches/bank.sp``). The crossing of fast
       and hot at 1.62 V is not run yet.
   * - R11
     - With line settling taken against the line's own final value, a low Rline, a buffer out of
       headroom or a ``buf_en`` that never arrives all pass. The line settles at the wrong voltage or
       stays at 0 V and counts as settled.
     - serious
     - ``benches/measure.py`` takes line settling against the settled vref and fails the run when the
       line never gets within 2 mV of it, or never left that band after enable.
     - Rows ``line_vref`` (every corner) and ``line_level_tt`` (0.98 to 1.02 V at tt) from
       ``benches/wake.sp``. ``tests/test_measure.py`` has a dead line, a line at 80% of vref and an
       output already on before enable, each of which must fail.
   * - R12
     - The power-down budget has no clock switching current. A latch clock gate or a buffer that the
       flow puts ahead of the gate switches 10 to 20 fF at 10 MHz, 0.2 to 0.4 uA.
     - serious
     - The clock is gated by one plain AND of ``clk`` and not ``pd`` at the pin (``and2b``),
       which holds every node behind it still.
     - ``benches/pd.sp`` puts the kit's ``sky130_fd_sc_hd__and2b_1`` at the clock pin with the clock
       running, so its VDDD current is in ``ipd``. ``flow/pre_place.tcl`` keeps ``clk`` and ``pd``
       untouched, and ``flow/final.tcl`` fails the flow unless ``clk`` and ``pd`` reach the gate
       with no cell ahead of it.
   * - R13
     - Start-up relaxes: ``det`` and ``ref_ok`` toggle 7 to 9 times before release, because the
       detector sees the injected current, and the sequencer released a core that did not hold.
     - serious
     - The detector reads the core's own NMOS-side current with hysteresis, and ``on`` drives
       ``det`` directly. The sequencer takes ``ref_ok`` only after three synchronised high samples.
     - ``benches/wake.sp``: rows ``ref_ok_rises`` and ``release_rises`` (at most one rising edge
       of ``ref_ok`` and of ``buf_en`` in each of four wakes, at every corner). A wake with none
       fails its measurement (``tests/test_measure.py``).
   * - R14
     - ``ready`` stays high while the outputs are dead after a VDDA dip, and a sag to 1.0 to
       1.4 V never drops it.
     - serious
     - A VDDA monitor with hysteresis in the reference, ANDed into ``det``, and ``ready`` gated by
       ``ref_ok`` in one cell ahead of the synchroniser.
     - ``benches/modes.sp``: ``en`` glitches, ``pd`` during a wake and VDDA at 0, 1.0 and 1.4 V;
       rows ``modes_ready_invalid`` (100 ns) and ``modes_recovery`` (3 us) at every corner.
       ``benches/monitor.sp`` prints the trip and release levels.
   * - R15
     - Buffer offset 13.0 mV sigma from the degenerated pair, and the tails' noise on the line.
     - serious
     - One tail, no degeneration, the loop through Cc damped by midpoint sinks and small lower
       devices, loads of 72 um2.
     - ``benches/offset.sp``: row ``offset`` (sigma of 30 samples at tt, at most 3 mV); it also
       prints ``noise_uv``, the line's noise from 1 kHz to 10 MHz at the far end.
   * - R16
     - Follower error up to 6.39 mV at 1.62 V for inputs above 1.15 V, and vref spreads 34 mV
       sigma under mismatch.
     - serious
     - The reference's pfet mirror and core devices have four times the area (vref 20.5 mV sigma
       at tt), and the buffer's first stage has room for the whole range at 1.62 V.
     - Row ``follow`` at every corner over vref plus and minus 75 mV, which covers 3 sigma;
       ``vref_v`` printed by ``benches/bank.sp`` with its mismatch spread; crossings in
       ``doc/crossings.rst``.
   * - R17
     - The Icarus co-simulation stops a wake run at one crossing with a time reversal.
     - serious
     - The sequencer goes through the stock OpenROAD flow and is simulated as its routed kit
       cells on VDDD (``make seq``). The flops' VDDD current counts in ``ipd``.
     - Every bench with logic includes ``build/menbias_seq.spice``; the crossing runs of
       ``make crossings`` complete.
   * - R18
     - Wake and ``en`` to ``ready`` depend on the clock phase, up to 1.73 us and 2.84 us.
     - moderate
     - Four wakes per run at 0, 25, 50 and 75 ns past a clock phase; datasheet count 16.
     - ``benches/wake.sp``: row ``en_to_ready`` (at most 3 us, worst of the four wakes).
   * - R19
     - During wake the line dips after its slew, from 0.82 V to 0.61 V at ss_cold.
     - moderate
     - Pull-up copies into both first-stage nodes keep the first stage alive while one half
       starves, so the slew stays near (Itail - Ipull)/Cc.
     - ``benches/wake.sp``: row ``excursion`` (largest move away from vref after the line first
       comes within 5% of it, at most 2%).
   * - R20
     - A VDDA step inside the range restarts the macro. At tt a fall from 1.8 to 1.62 V in 100 ns
       never reaches the monitor's trip, yet the falling-supply detector drops ``ref_ok`` for
       117 ns, and ``ready`` is high for 189.5 ns while the line is 20 to 46 mV low. A 1.98 to
       1.62 V step with 10 ns edges restarts the wake at every corner.
     - serious
     - The slope detector is removed and the level monitor answers within 20 ns of its trip, so no
       step inside 1.62 to 1.98 V drops ``ref_ok``. ``ref_ok`` low resets the sequencer's
       synchroniser and ready flop at once (R28).
     - ``benches/supply.sp``: rows ``supply_restarts`` and ``supply_ready_drops`` (none, for 10 ns
       and 1 us edges, at every corner). ``benches/modes.sp`` part 3 sags VDDA from the corner's
       supply to 1.62 V in 100 ns: rows ``modes_sag_ready_drops`` and ``modes_sag_restarts``.
   * - R21
     - The outputs follow VDDA. The line rejects VDDA by 22 dB at 1 kHz, each output moves 6 to
       10 %/V, and a 0.36 V step with 1 us edges moves the line by 51 to 60 mV and the outputs by
       3.6 to 6.0 % with ``ready`` high.
     - serious
     - Both core mirrors cascoded from a low-voltage bias of the reference's own, a line branch of
       its own, and pbias kept under 80 fF to VSS (R30, R31).
     - ``benches/psrr.sp``: rows ``psrr_line`` (at least 40 dB at 1 kHz) and ``psrr_iout`` (at
       most 1 %/V for each output), 100 kHz and 1 MHz printed. ``benches/supply.sp``: rows
       ``supply_line_move`` (10 mV) and ``supply_iout_move`` (1.5 %) for 1 us edges, 10 ns edges
       printed. The hot 1.62 V crossings are in ``doc/crossings.rst``.
   * - R22
     - At count 0 or 1 ``ready`` rises 705 ns (tt) and 945 ns (ss_cold) before the last output
       settles, and count 10 is still 39 ns early at ss_cold.
     - moderate
     - Counts below a floor act as the floor, which keeps ``ready`` at least one clock period after
       every output has settled at the worst corner and phase.
     - ``benches/count.sp``: two wakes at count 0, half a clock period apart; row
       ``count_ready_margin`` at every corner. ``benches/seq_tb.sv`` checks that every count
       below the floor runs the floor's cycles.
   * - R23
     - A third of the wake is the buffer's own bias start-up: after ``buf_en`` the line stays under
       10 mV for 0.3 us (tt) to 0.4 us (ss_cold), and the stretch row is missed at ss_cold
       (2.00 us).
     - moderate
     - The buffer's bias branches start with ``on``, while the line is clamped, and ``buf_en``
       releases only the pair and the output stage.
     - ``benches/wake.sp``: rows ``wake`` and ``wake_stretch`` (stretch, 1.5 us).
   * - R24
     - The buffer's midpoint sinks sit 24.9 um apart at the two ends of the tail row, and 1 % of
       sink mismatch is about 1 mV of offset; a process gradient is not in the mismatch samples.
     - moderate
     - The midpoint sinks are placed symmetric about the tail diode, with the tail between them.
     - ``layout/menbias_buffer.tcl`` draws the tail row as dummy, tail, mid_n, mid_p, tail diode,
       mid_p, mid_n, tail, dummy with one centroid; ``signoff/menbias_buffer.toml`` (DRC, LVS,
       extraction, ``pm_loaded``); row ``offset``. Extracted capacitance to VSS: mid_n 10.8 fF and
       mid_p 17.2 fF (7.4 and 13.4 fF before, the longer tracks of the common-centroid row).
   * - R25
     - Every signal pin of the routed sequencer ends 0.34 to 0.48 um inside the die edge, and the
       kit's pin-label deck flags all 13. A parent that connects at the edge would be open.
     - moderate
     - The pins' metal reaches the die boundary.
     - ``flow/run.sh`` runs the kit's pin-label deck on the routed GDS and counts its markers in
       ``flow.violations``; row ``seq_violations``.
   * - R26
     - The model is early, because its buffer delay comes from the step bench (40 to 90 ns short of
       a wake), and it ignores supply events: 8.6 % and 10.7 % at two new corners.
     - minor
     - The buffer delay is taken from a wake; the model follows the monitor's levels and response,
       latches ``ready`` low, and moves its outputs with the supply sensitivity of the psrr bench.
     - ``model/bench.py``: row ``model_agree``; the two corners in ``doc/crossings.rst``.
   * - R27
     - Datasheet slips: monitor levels that differ from its own table, PSRR at 1 MHz, the falling
       step's undershoot at ss_cold, plots without scale, key or corner.
     - minor
     - Text taken from the runs; every plot with axes, units, corner and scale.
     - ``make datasheet``; ``doc/datasheet.md``.
   * - R28
     - Clearing the ready flop when ``ref_ok`` falls does not hold ``ready`` low: a dip of 30 to
       60 ns between two clock edges is never sampled, and the next edge sets the flop again with
       the line still recovering.
     - serious
     - ``ref_ok`` low resets the ``ref_ok`` synchroniser and the ready flop at once, so the whole
       sequence runs again.
     - ``benches/seq_tb.sv`` with ``ref_ok`` low for 10, 30, 60 and 90 ns between and across
       clock edges (row ``seq_bench``) and the planted fault ``ready_flop_only_cleared``;
       ``benches/modes.sp`` part 3 dips VDDA to 1.3 V for 40 ns between two clock edges.
   * - R29
     - A monitor that answers in 50 ns breaks the dip row: the dip to 1.4 V with 100 ns edges
       crosses a 1.50 V trip 83 to 88 ns in, and ``ready`` would stay high some 120 ns after the
       outputs leave their band.
     - serious
     - The monitor answers within 20 ns of its trip at 20 mV overdrive at every corner, and its
       trip's spread narrows upward.
     - ``benches/monitor.sp`` prints the trip, release and response time; rows
       ``modes_ready_invalid`` and ``modes_recovery`` at every corner.
   * - R30
     - Neither a longer nor a cascoded M5 closes the line branch: a longer M5 gives about
       0.8 %/V (37 dB at the hot 1.62 V corners), and a cascode on it needs 0.43 V where vref
       leaves 0.42 V.
     - serious
     - A line branch of its own: a PMOS diode, output device and cascode near weak inversion, fed
       from a cascoded NMOS copy of ncore.
     - ``benches/opinfo.sp`` prints Vsd minus Vdsat of both line devices (``make opinfo``); the
       hot 1.62 V crossings with a 3-sigma vref are in ``doc/crossings.rst``; row ``psrr_line``.
   * - R31
     - Decoupling cannot meet the 1 us-edge budget: pbias's 0.33 pF to VSS draws its current from
       M3 alone on a ramp, and every copy moves by 1.8 to 2.8 %.
     - serious
     - pbias under 80 fF to VSS: one narrow NMOS cascode shared by the eight M2, pbias routed away
       from VSS, no capacitor on nbias or vcas.
     - Rows ``supply_line_move`` and ``supply_iout_move``.
   * - R32
     - The trim DAC's gate line breaks the wake: keeping every step positive at 3.5 sigma over
       240 DACs needs some 80 um2 of branch gate per output, about 4 pF on the DAC line, which a
       1 uA unit takes some 3 us to lift, and the line is missing from the clamp list.
     - serious
     - The DAC line is driven hard while the injector is armed, clamped in power-down, and
       settles within 0.3 us.
     - Not built yet (per-output trim): the bank bench at codes 0, 16 and 31 and the wake rows.
   * - R33
     - Once a leaf is drawn, its schematic no longer reaches the benches of the models
       configuration, so a circuit fault that patches only the schematic (``sink_mirror_half_copy``,
       the trim fault) leaves the extracted leaf unchanged and is missed.
     - serious
     - Every circuit fault on a drawn leaf also patches its layout script and builds with
       ``make netlists layout``, as ``cc_inverting_midpoint`` does.
     - Not built yet (leaves drawn): the faults of ``signoff/menbias.toml`` at each drawn leaf.
   * - R34
     - The kit's Magic antenna script cannot run here (it takes only a ``.mag``, exits 0 on a GDS
       it cannot find, and looks for its rc file in a folder that does not exist), and the trim
       switches' gates (0.063 um2) take real antenna violations from long trim nets.
     - serious
     - A command bench runs Magic itself on the assembled GDS and fails when its output is
       missing, with a known-bad case; trim pins beside the bank.
     - Not built yet (macro assembled): the antenna bench.
   * - R35
     - The VSS-drop and output-spread budgets of the drawn bank contradicted each other, and a
       capacitance-only extraction shows neither.
     - serious
     - VSS drop from the bank diode's source to any output source held to 0.08 mV on an
       upper-metal spine; the bank and the macro extracted with resistance.
     - Not built yet (bank drawn): the bank bench on the extracted bank, spread printed.
   * - R36
     - LVS of the assembled macro fails while the inter-block wire estimates sit inside
       ``menbias``.
     - serious
     - The estimates move to a subcircuit that only the benches instantiate.
     - Not built yet (macro assembled): LVS of the macro's configuration.
   * - R37
     - Layout slips in the plan: ABBAAB for a 1:2 pair, resistor ratios that are not whole numbers
       of a 6.8 um unit (the monitor's trip moves by -28 or +43 mV), the trim bus across vref.
     - minor
     - BABBAB, a 3.4 um resistor unit with the levels derived again, trim pins on the left edge.
     - Not built yet (leaves drawn): the layout scripts and the monitor bench.
   * - R38
     - The monitor kept parts from waking at 1.62 V: its release spread 12.4 mV sigma and reached
       1.590 V at ss_cold_rlow without mismatch, and at ff_hot its trip (1.535 V) sat below the
       VDDA at which the line leaves its band on a slow ramp (1.556 V).
     - serious
     - A monitor whose trip stays above the outputs' floor, with its release at the mean plus
       4.5 sigma at most 1.60 V. Three redesigns (two bandgap monitors and a self-balancing PNP
       pair) met the release and floor but not the 20 ns response or the wake; the PMOS-threshold
       monitor stays, and both rows are open.
     - ``benches/monitor.sp``: row ``monitor_release`` (30 samples, mean plus 3 sigma at most
       1.59 V, every corner); ``benches/floor.sp``: row ``monitor_floor_margin`` (trip above the
       first output's floor on a slow ramp); the crossings and 30 samples at ss_cold_rlow in
       ``doc/crossings.rst``.
   * - R39
     - Fast supply edges move the outputs out of their bands with ``ready`` high (100 ns edges:
       line 20 to 26 mV, outputs 2.4 to 3.9 % for 0.4 to 0.6 us), which no level monitor can see.
     - moderate
     - The datasheet defines ``ready`` as the wake complete and states the moves for 10 ns,
       100 ns and 1 us edges and for ripple; rejection above 100 kHz is later work.
     - ``benches/supply.sp`` prints the 100 ns figures; ``doc/datasheet.md``, section Supply
       steps.
   * - R40
     - The datasheet was false in five places against the run it named, and its plots were from an
       earlier design.
     - serious
     - ``scripts/datasheet.py`` writes every table and number of the datasheet and of the README's
       results from one named CI run, and every plot from that run and ``make datasheet`` on the
       same commit.
     - ``tests/test_datasheet.py``: the committed datasheet and results table equal the script's
       output on the committed values.
   * - R41
     - The model's supply terms missed the move during a 1 us supply step by 5 to 9 times, and its
       buffer delay was clipped at 0.
     - minor
     - The model adds the step's transient from the slope of VDDA, with parameters from a block
       bench, and keeps the buffer delay's sign.
     - ``model/bench.py``: row ``model_supply`` (line move within 30 % of the transistors' on the
       1 us step) beside ``model_agree``.
   * - R42
     - On 10 us VDDA ramps ``ref_ok`` pulsed for 68 to 196 ns at 1.03 to 1.17 V, because the
       monitor compared with a tap of a vref that was still rising.
     - moderate
     - The monitor reads bad until vref is in its band. Not done: it came with the redesigns of
       R38, which were not carried into the reference. The start-up bench's slow ramp holds the
       clock until VDDA reaches 1.4 V, so the sequencer does not sample the pulse.
     - ``benches/startup.sp`` part 1 (the pulse shows in ``det`` and ``ref_ok``, 59 to 150 ns at
       0.90 to 1.07 V); rows ``ref_ok_rises`` and ``release_rises`` in the wake bench.
   * - R43
     - With the clock held, a power-up with ``en`` high could leave ``stup_rel`` set from the
       flops' random state, so the injector stayed off and the core at zero until the first clock
       edge.
     - minor
     - ``arm`` also follows ``det`` low, so the injector is armed whenever the reference is not
       good.
     - ``benches/startup.sp``: a power-up whose clock starts late, row ``startup``.
   * - R44
     - The start-up bench ran some 40 us with the clock running and did not finish in 30 minutes
       at ff_hot on a loaded machine.
     - moderate
     - The bench is split into parts that each run in under 5 minutes on one core.
     - CI time; rows ``startup`` and ``startup_parts``.
   * - R45
     - Line rejection falls at the hot 1.62 V crossings: 35.2 dB at ff, 85 C, 1.62 V with
       resistors low, and 26.2 dB worst over 30 mismatch samples there.
     - moderate
     - Stated in ``signoff/pending``; raising it (the line cascode's bias following vref) is later
       work.
     - The psrr bench at the crossing ``ff_hot_low_rlow`` of ``signoff/crossings/menbias_crossings.toml``,
       recorded in ``doc/crossings.rst``.
   * - R46
     - The datasheet gave VDDA from 1.62 V and -20 C unqualified, yet on slow-NMOS silicon there a
       part whose monitor releases above the supply never wakes.
     - moderate
     - The datasheet's operating conditions say so; the release stays open.
     - ``signoff/pending``; ``doc/crossings.rst``.
