Design review
=============

The plan was reviewed before any circuit existed, from the specification and the plan alone.
Each finding below is a failing case that the review worked by hand, the fix that went into the
plan, and the test or run that now covers it. Findings R11 and R12 come from a second reading of
the plan and were checked against the first-cut circuit by the runs named beside them.
"Not built yet" marks a test that belongs to later work. Each of those stands in
``signoff/pending`` until it exists.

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
     - ``benches/loop.sp`` prints ``gm1_us``, ``gm2_us`` and ``c1_ff`` from the operating point
       beside ``pm_loaded_deg`` and ``pm_unloaded_deg`` at every corner. Crossings are not run yet.
   * - R3
     - A pfet_01v8 load leaves the pair's drains below the tail node for a 1.1 V input at ss_cold.
     - serious
     - pfet_01v8_lvt load and output device, standard-Vth series switches.
     - ``benches/follow.sp``, row ``follow_tt``: largest ``|vline - vin|`` over 0.8 to 1.25 V,
       2 mV or less at tt. The sweep at ss_cold and at fast, 85 C, 1.62 V is not run yet.
   * - R4
     - A start-up arm that is high in the sequencer's reset state pushes microamps into the clamps
       in power-down.
     - serious
     - The sequencer drives ``stup_rel``, low in reset, and the switches form
       arm = en and not pd and not stup_rel on VDDA.
     - ``benches/pd.sp`` holds the co-simulated sequencer in reset and drives its outputs through
       kit buffers on VDDD, with ``en`` low and then high. Row ``ipd``.
   * - R5
     - The power-down current left out VDDD, where clocked flops draw microamps.
     - serious
     - ``ipd`` counts VDDA and VDDD, ``pd`` gates the clock ahead of the flops, 14 flops or fewer.
     - ``benches/pd.sp`` measures both supplies with the clock at 10 MHz. The routed sequencer's
       cells are not in the bench yet, so its share stands as a pending item.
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
     - ``benches/startup.sp``, row ``startup``: VDDA ramps of 1 us and 100 us with ``en`` high,
       ``en`` with VDDA up, re-enable 50 ns after a drop. The VDDA dip after ``ready`` belongs to
       the mode-change bench, which is not built yet.
   * - R8
     - An ``en`` low pulse of 50 ns between clock edges is never sampled, while the clamps collapse
       the core.
     - serious
     - The sequencer is reset by ``pd`` or not ``en`` at once and released through a synchroniser.
     - ``rtl/menbias_seq.sv`` has the asynchronous reset. The Icarus bench with pulses of 20, 50,
       90 and 150 ns and the transistor run with a 50 ns glitch are not built yet.
   * - R9
     - The stock flow reads only the typical Liberty, so the slack would be typical with no derate.
     - serious
     - The flow script sets the slow and fast corners with a 5% derate.
     - The flow script is not built yet.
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
       running, so its VDDD current is in ``ipd``. Keeping the flow from buffering ahead of the gate
       belongs to the flow script, which is not built yet.
