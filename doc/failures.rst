Design failures
===============

Each note gives what failed, the cause and the fix. Every figure here is from a schematic
simulation: the bench that a note names, or plain ngspice runs of the block alone on intermediate
versions that were not kept.

Reference in strong inversion
-----------------------------

The first core used nfet_01v8 of W/L 2.5 (5/2 um). A 15% change of the core resistor moved the
current by 20%, the strong-inversion law of 1/R^2, which would spend the 5 to 17 uA window on
resistor spread alone. The core devices were widened to W/L 10 (20/2 um), which brings the core near
weak inversion, and the resistor was set again for 10 uA (plain ngspice runs of the reference alone
at tt, ss and ff).

Long detector pull-down without a model bin
-------------------------------------------

A single nfet_01v8 of 0.42/20 um as the detector's weak pull-down stopped ngspice at ss with a fatal
BSIM parameter check (negative Pclm). Lengths of 8 um and less have clean parameters, so the
pull-down is now a stack of such devices.

Detector pull-down stronger than the copy
-----------------------------------------

With one 0.42/8 um pull-down (about 12 uA at full gate drive) against a 5 uA copy of the core
current, the detector node sat at 0.88 V. Its inverter stayed half on and the injector kept
pulling on pbias, so the reference ran 20% high (vref 1.197 V instead of 0.995 V in the bank bench
at tt). The pull-down is now four 0.42/8 um devices in series, about 3 uA, against a unit copy of
10 uA, and the detector node rises close to VDDA.

Level shifters with VDDD down
-----------------------------

With VDDA up and VDDD at 0 V the first power-down switches had cross-coupled latches with no defined
state. At tt they came up with ``on``, ``arm`` and ``buf_on`` high, which released the clamps, and at
ff the floating latches drew 5.3 uA. Each VDDD-to-VDDA shifter now has a long pfet, gated by VDDD,
that pulls one latch node to VDDA while VDDD is down, and each output inverter reads that node.

Buffer rang with the planned sizing
-----------------------------------

With a plain self-cascode pair (gm1 near 80 uS) and Cc of 1.5 to 2 pF the loaded loop had a phase
margin of -5 degrees, and the unloaded loop gain stayed near 0 dB from 10 MHz to 1 GHz. Above
gm_up/Cc the gain through Cc flattens at about gm1/gm_up, and with both devices of a half on the same
current that ratio is near one. The lower device cannot be pushed into strong inversion with an
input of 0.8 V. The tail was split into one sink for each half with 150 kohm of res_high_po between
them, which costs no headroom and brings the pair's transconductance to about a tenth of the upper
device's gm.

Overshoot with a good phase margin
----------------------------------

Once the margin read 88 degrees, a closed-loop 10 mV step still overshot by 23 to 38%. The path from
vinp through the upper device into the first-stage node excites the output stage's own poles. A
lower pair transconductance and Cc of 1.15 pF brought the overshoot to 3 to 10%, and L of 2 um on the
load and output devices added enough capacitance on the first-stage node to remove a 200 MHz ringing
of the unloaded follower. Cc of 1.5 pF gave 9.8% and 0.51 us of settling at tt, so 1.15 pF was kept.

Series switches on the drain side
---------------------------------

With the standard-Vth switches between a device's drain and the next node the switch saw only about
0.9 V of gate drive and dropped 89 to 320 mV. The switches now sit on the VDDA side of the copies and
the output device. The output switch has L of 0.25 um, which cut its leakage at ff_hot from 20 nA to
about 10 pA.

Phase margin read from the wrong branch
---------------------------------------

The loop bench first took the margin as 180 degrees plus the phase at crossover, which printed 344
degrees for a buffer with Cc moved to the inverting midpoint. It now takes 180 degrees less the
magnitude of the phase, which gives 14 and 19 degrees for that fault, and it prints no overshoot for
a step that has not settled.

Start-up detector that saw the injector
---------------------------------------

The first detector compared a pbias copy against a weak pull-down. The injector pulls pbias, so the
detector tripped on injected current, the injector then stopped, and the core, with some 3 pF of
gates on ncore, fell back. ref_ok toggled 7 to 9 times in every wake, and at tt the sequencer
released a core that did not hold, which collapsed and was released again (wake bench, first cut).
The detector now reads ncore through a quarter-size copy of M1, has hysteresis (extra pull-up
current until the core is good), and `on` drives det and resets the sense node directly.

Detector sense node at 0 V on a fast ramp
-----------------------------------------

With the pull-ups off at power-up the sense node started at 0 V, so the core read good with no
current and det rose twice on a 1 us VDDA ramp (scratch start-up runs at tt). A 130 fF gate
capacitor from the sense node to VDDA holds it high on fast ramps, and always-on lvt pull-ups keep
it high on the 100 us ramp, where ref_ok had pulsed at 0.75 V of VDDA at ff_hot.

Monitor released on vref's overshoot
------------------------------------

The first VDDA monitor read its tap of vref while the core was still off, so it called VDDA good,
then tripped on vref's overshoot after the injector stopped, and det went high, low and high
(wake at tt). The monitor is now held bad until the core holds. A drain node that charged to VDDA
while the monitor's switch was open lifted the monitor output on release, so the switch sits on the
source side of the comparator pfets.

Monitor hysteresis and release level
------------------------------------

A 2/2 um hysteresis device gave 98 mV of hysteresis and a release at 1.68 V, inside the operating
range. It is now 0.42/8 um (30 mV), and the tap sits at 0.28 of vref with a 4/8 um comparator, so
the release stays at or below 1.587 V at every corner and crossing (monitor bench).

Leakage of short pfets across the supply
----------------------------------------

Two pfets of L 0.15 um in the detector and monitor sat across VDDA in power-down and brought the
analog power-down current to 0.089 uA at ff_hot. At L 0.35 um it is 0.016 uA (pd bench).

Buffer offset from the degenerated pair
---------------------------------------

The first buffer's 150 kohm degeneration between split tails cut Gm1 to 11.5 uS, which referred the
tails' and loads' mismatch to the input seven times over: 13.0 mV sigma over 30 samples at tt. The
pair now has one tail, and the loop through Cc is damped by 8 uA midpoint sinks, which put the upper
device's gm at about 3.5 times Gm1, and by small lower devices. The offset is 1.66 mV sigma
(offset bench, 30 samples at tt, schematic).

Buffer gain margin near 20 MHz
------------------------------

With Gm1/gm_up near 0.8 and 32/4 um lower devices on the tail node, the loop kept 60 to 70 degrees
of phase margin but only 2.2 to 2.6 dB of gain margin near 20 MHz, and the closed-loop step
overshot 17.4% at ff, 85 C, 1.62 V (ring bench). The midpoint sinks and 16/2 um lower devices give
8.6 dB or more. Without the line the inner loop through Cc still peaked near 130 MHz, which a
1.5 kohm and 3.2 pF snubber on vout damps.

Line overshoot on wake from a starved first stage
-------------------------------------------------

While the inverting half is still off during a wake, nothing pulls `first` up, so Mout charges the
line at full current and mid_p rides up through Cc: the line overshot to 1.15 V, fell to 0.52 V
and rang (scratch wake at tt). Two 2.5 uA pbias copies into `first` and `mirror` keep the slew near
(Itail - Ipull)/Cc. The largest move of the line away from vref after it first comes within 5% of
it is now 0.05% at tt (wake bench).

Sequencer flops at coarse time steps
------------------------------------

With the sequencer as kit cells, the wake at ff_hot ended with wake at 6.26 us and buf_en rising
five times: with 1 to 2 ns steps under the default truncation tolerance the flops took the wrong
state at clock edges. The cells alone passed with 0.2 ns steps or with `trtol=1`, which every bench
with logic now sets. The first synthesis also gave each flop its own reset gate, which
`opt_merge` after `dfflibmap` folds into one.

Supply current averaged over samples
------------------------------------

The quiescent current read 196 uA at tt once the sequencer was transistors, against 150 uA
weighted by time. ngspice crowds its samples around the clock edges, where the VDDD current spikes,
and the settled figures were plain means over samples. Every settled figure is now a mean over time.

Snubber resistor below the poly width rule
------------------------------------------

At L 0.5 um the kit's generator draws res_high_po_0p35 with a 0.34 um body, which fails Magic's
minimum width for the resistor's poly. Rsnub is 0.51 um long in the schematic and the layout (1%
more resistance), which draws clean and matches in LVS.

Layout faults met while drawing the buffer
------------------------------------------

LVS first found 25 nets against 19: a key for a device's first diffusion column in the layout
script had the same name as the net ``first``. The generator alternates gate contacts top and
bottom on a short multi-finger device, which put Msw_out's gate within metal1 spacing of VDDA, so
Msw_out is drawn as eight single fingers. Guard rings of unequal height partly overlapped their tap
contacts, which Magic refuses between subcells, so unequal devices keep 0.6 um apart. Running
Magic's full DRC before writing the GDS dropped the resistor implant layer, and Rsnub extracted as
plain poly, so the script writes the GDS first (``make layout``, then ``signoff run
signoff/menbias_buffer.toml``).

Ready late on a VDDA sag
------------------------

With the level monitor alone, a VDDA sag to 1.4 V with a 100 ns edge left ``ready`` high for 134 ns
while the outputs were out of band at tt (modes bench). The line leaves its 2 mV band 11 ns into
the edge, when VDDA is only 0.1 V down, while VDDA reaches the monitor's trip near 1.52 V after
77 ns, and the monitor's output node, pulled down by 1 uA against a comparator pfet in triode, took
another 68 ns. The trip cannot move nearer 1.62 V, since the worst release plus three sigma of
mismatch is already near 1.615 V. A falling-supply detector now pulls the monitor's output low
when VDDA falls faster than a gate-held copy of it (about 1 V/us), and the worst event is 57.5 ns
at ss_cold. Its first sizing (1/0.5 and 8/0.5 um) was faster but had 15.5 mV sigma of offset and
one sample with 2.4 mV of static margin against a false trip, so it uses 4 and 16 um2 devices at
L 4 um (6 mV sigma, at least 54 mV of margin over 30 samples at ss_cold and ff_cold_low).

Flow buffers around the sequencer's named cells
-----------------------------------------------

The first flow run, with only ``clk`` and ``pd`` kept untouched, removed both ``buf_2`` output
drivers and placed port buffers on both sides of ``ready_gate``, so ``ready`` no longer fell one gate
after ``ref_ok``. Its inputs also carried a 20 ns input delay against a 20 ns max delay into the
registers, which read -0.65 ns and made the flow add 12 repair buffers. ``flow/pre_place.tcl`` now
keeps the nets of ``clk``, ``pd``, ``ref_ok`` and the three outputs, ``flow/final.tcl`` checks on
the final database that the gate and the drivers sit on their ports, and the asynchronous inputs
take no input delay, only the max delay into register and reset pins.

Trapezoidal chatter in the column sweep
---------------------------------------

With ngspice's default trapezoidal integration, the outputs in ``benches/iout_vcol.sp`` flipped
between two values on every time step at a 0.3 V column (10.68 and 10.83 uA at tt). The deck uses
Gear integration, which gives a steady 10.756 uA.

Mode-change bench split with .if
--------------------------------

The mode changes were split into two runs of about 26 us with ``.if`` on a deck parameter, which
stopped ngspice before the transient with "Cannot compute substitute" on the kit's own parameters.
Each part's pattern is now a source whose levels are scaled by the part number, in series with the
other part's, so both parts run the same netlist.

CI time after the routed sequencer
----------------------------------

With the routed sequencer in every bench, the whole CI run took 37.9 minutes on 8 cores against
25.5 before (239 CPU-minutes). The flow had built a clock tree of three sky130_fd_sc_hd__clkbuf_8
cells and put seven delay buffers on the input ports. On a 1.5 us piece of the wake bench at tt the
tree alone raised ngspice's transient iterations from 7193 to 9510, and the larger cells raised
the cost of each. The flow now builds its tree from clkbuf_1 and buffers no port (slack 0.23 ns, no
violation), and the benches with logic take steps of up to 10 ns between clock edges, which read
the same wake figures as 2 ns steps (1.5254 against 1.5255 us at tt) in a fifth less time.

A short ref_ok low that the synchroniser never saw
--------------------------------------------------

With ``ready`` taken as the ready flop and ``ref_ok``, a ``ref_ok`` low that lay between two clock
edges was never sampled. ``released`` stayed set, the count had already run out, and ``ready`` came
back on the next edge with the line still recovering. Clearing the ready flop alone does not help,
since the next edge sets it again. ``ref_ok`` low now clears the ``ref_ok`` synchroniser and the
ready flop asynchronously, so ``buf_en`` falls on the next edge and the whole sequence runs again.
The sequencer bench drops ``ref_ok`` for 10 to 90 ns between and across edges, and the planted
fault ``ready_flop_only_cleared`` (the flop cleared alone) fails 192 of its checks.

Sequencer pins short of the die edge
------------------------------------

The kit's pin-label deck flagged all 13 signal pins of the routed sequencer: the detailed router
ends each pin's wire at its access point, 0.34 um (metal2) to 0.48 um (metal3) inside the die edge,
so the outer part of every pin shape had no drawn metal. ``flow/post_route.tcl`` now appends a wire
of the layer's width over each pin box after detailed routing, the flow bench runs the deck, and
its markers count as violations (13 before, 0 after, on the flow bench's GDS).

Forcing ref_ok in Icarus
------------------------

Icarus refused to elaborate the sequencer bench with ``force`` on the model's ``ref_ok``, which is a
variable driven by a continuous assignment. The bench forces the model's detector state ``held``
low instead, and forces it back high before releasing it, so that ``ref_ok`` falls and rises at the
bench's exact times.

Fault patch after the tail row was redrawn
------------------------------------------

Once the tail, the midpoint sinks and the tail diode were drawn as one-finger devices in common
centroid, ``tests/faults/cc_inverting_midpoint.patch`` no longer applied (``git apply --check``),
since its context held the old extents of the mid_n and mid_p channel tracks. The patch was made
again on the new script with the same slip, the mid_n track carried out to the capacitor's riser
and the mid_p track cut short after its last stub. Applied in a copy of the project with ``make
netlists layout``, it reads 13.9 degrees loaded and 7.9 unloaded on the loop bench at tt.

Injector stacks sharing a node
------------------------------

In the first cascoded core the injectors of pbias and pcas shared the node above their common
core_okb device. While `arm` was high their two gates joined pbias to pcas, and 0.9 uA left the
pbias diode, so XM3 carried 11.88 uA against 11.01 uA in the cascode below it (plain ngspice run of
the reference at tt). Each injector now has a stack of its own.

Line mirror with cascodes of unequal density
--------------------------------------------

The line's diode XMlp carries half the current of XMlo, but its cascode was first as wide as the
output's. The two cascodes then had different Vsg, XMlp and XMlo sat at different Vsd, and the
line moved 0.6 to 0.8 %/V with VDDA at ss_cold (plain ngspice sweeps of the reference, 1.62 to
1.98 V). XMlpc is now half as wide as XMloc.

Line cascode bias from a plain diode
------------------------------------

A diode in moderate inversion first set the line cascode's gate. Its Vsg drifted from that of
XMloc by 40 mV between ss and ff at 85 C, so at ss_hot_low the cascode kept only 19 mV over its
Vdsat with vref three sigma high (opinfo at the crossing). The bias is now a replica of XMloc at
its own current density, standing on a resistor that carries a quarter of the core current. XMlo
then sits a PTAT 0.08 to 0.11 V over its Vdsat, nearly the same at ss and ff.

Line cascodes held off after a supply ramp
------------------------------------------

With L = 4 um line cascodes (1440 um2 of gate on plcas) and 1.25 uA to pull plcas down, plcas took
3 us to come down from VDDA after a 1 us supply ramp with en high. Until then the line diode had
no path, pline fell to 0 V, and when the cascodes came on vref overshot to 1.55 V for 1 us (start-up
bench at ss_cold). The line cascodes are now L = 3 um with 2.5 uA of bias, the injector pulls plcas
down with pbias and pcas, and plcas is held at VDDA in power-down, where the cascode blocks the
leakage of the wide lvt output device.

vref spread when the line copied ncore
--------------------------------------

The line first took its current from a plain quarter copy of XM1. The core's current follows the
XM4 side of the pfet mirror, so a mismatch between XM3 and XM4 reached vref with a gain of 1.7, and
vref spread 34 mV sigma over 30 samples at tt against 20.5 mV before (bank bench). The copy is now
four units of XM2 over twice XR1, a replica of the XM3 side, whose degeneration also divides the
copy's own mismatch by three: 19.0 mV sigma at tt and 20.7 mV at ff_hot.

Slow cascode bias after injection
---------------------------------

With L = 4 um cascodes in the core and the bank (2240 um2 of gate on pcas) fed by 1.25 uA, pcas
took 1.5 us to come back up after the injector had pulled it down. Meanwhile XMcas3 sat in triode,
XM3 and XM4 saw different Vsd, and at ff_hot the outputs crept from 11.6 to 13.7 uA until 2 us into
the wake. The core cascodes are now 120/3 um, the bank's 80/2 and 40/2 um, with 2.5 uA of bias,
and the outputs settle at 1.3 us.

A slow VDDA monitor
-------------------

The first level monitor was the former single-stage current comparator with 4 uA. Its output
started from VDDA and had to swing 0.8 V on the small difference current of a 20 mV overdrive. On a
step with 10 ns edges, the kick that VDDA gives vref through the line cascode also pulled the tap
down for some 100 ns, and det fell 135 to 200 ns after VDDA crossed the trip (plain ngspice runs of
the reference). The monitor is now a pair that compares a Vsg below VDDA with the tap, followed by
an lvt mirror and a small second stage, with 2 pF on the tap and 1 pF on vref. It answers in 8 to
18 ns at every corner and crossing (monitor bench). The first pair loaded a standard inverter
whose threshold lay above the pair's highest output in fs, which moved that trip down by 80 mV.
Note also that the earlier monitor had about 1 mV of static hysteresis: the 30 mV that its bench
read came from the ramp.

Monitor pull-up that drew 4.4 uA in power-down
----------------------------------------------

The monitor was first held bad by a pfet that pulled the first-stage output up while the core
was off. In power-down it found a path back through the pair and the lvt mirror, and the pd bench
read 4.77 uA at ff_hot. The second stage's output is now pulled down instead (0.042 uA, pd bench).

Injector held off by a flop's power-up state
--------------------------------------------

``arm`` followed ``stup_rel`` alone, so a sequencer whose ``released`` flop powered up set held the
injector off until the first clock edge, and with the clock held the cascoded core stayed at zero
current. ``arm`` now also follows ``det`` low (two devices in menbias_pdsw). The start-up bench's
third part forces ``released`` set at time zero and holds the clock for 3 us after the ramp, and
``ref_ok`` rises 1.9 to 2.1 us before the first clock edge at tt, ss_cold and ff_hot.

A start-up bench past the time-out
----------------------------------

The start-up bench ran 40.5 us with the sequencer clocked, at 30 to 45 s of ngspice per
microsecond on a loaded machine, and did not finish within 30 minutes at ff_hot. It now runs in four
parts of its own (row ``startup`` takes the default part, ``startup_parts`` the rest), holds the
clock where the sequencer has nothing to sample, and solves with KLU, which read the same waveforms
to a few nV and ran a third faster. Each part took at most 250 s at ff_hot on a machine with a load
of 6 to 9.

The flow under make -j
----------------------

``make -j2 netlists seq layout`` stopped in the flow with "No rule to make target
...2_1_floorplan.sdc", because make's jobserver reached the flow's own make through
``flow/run.sh``. The script now unsets the make variables before it calls the flow.

Model supply terms fitted at one supply
---------------------------------------

The model's supply sensitivity, fitted by AC at the corner's own supply alone, read the 1 us step
at ff_hot as 6.3 mV against 8.4 mV on transistors, because at the 1.62 V end of the step the
headroom gives five times the dc slope and 1.45 times the slope gain of 1.98 V. A straight line
between the two ends over-read it by 8 %. The model bench now fits AC at 1.62, 1.8 and 1.98 V and
interpolates between them. The fit also moved from the psrr bench, which has no switches and no
pbias wire estimate, to a deck of the analog macro with ``en``, ``stup_rel`` and ``buf_en`` held
high (``benches/model_psrr.sp``).

Model detector delay on the step grid
-------------------------------------

The model took its detector delay from the bank bench, 15 to 22 ns shorter than inside a wake, and
rounded ``ref_ok`` to its 1 ns step. At ss_cold that put ``ref_ok`` at 820.0 ns, ahead of a clock
edge at 820.5 ns that the transistors miss, so the model's wake ran one clock period early. The
delay is now measured in the transistor wake and applied exactly. The buffer delay, which was
negative at every corner and clipped to 0, was dropped.

A bandgap monitor without headroom
----------------------------------

The level monitor's trip rests on vref, directly or through a tap, and vref spreads 19 to 21 mV
sigma under mismatch, so no trip that follows vref can keep its release at the mean plus 4.5
sigma under 1.60 V while it stays above the 1.557 V floor of the hot corners. A divided VDDA was
compared with a bandgap level instead (lvt sources with source resistors, 1 and 24 substrate
PNPs, an nfet amplifier pair). Taken at the zero-TC point, vbg sat near 1.37 V, some 0.2 V under
VDDA at the trip, which left the vbg source in triode: the trip fell to 1.517 V at tt, and at
ss_cold the release came out below the trip (monitor bench). The level was then taken as 0.7 of a
bandgap voltage (0.7 of Vbe through a divider plus a PTAT drop, vbg near 0.82 V), which held the
trip within 1.548 to 1.575 V over the corners and crossings and the floor margin positive
everywhere (floor bench), with a release sigma of 7.7 mV at ss_cold_rlow (30 samples).

Three faults were met on the way. The capacitive divider that speeds vdiv was first drawn the
wrong way round, which made the response 300 to 440 ns. An lvt second-stage pfet leaked 1 uA at
ff_hot with its gate 0.15 V below VDDA and moved that trip by 40 mV; the second stage now matches
the mirror load. The 1.5 V swing of supply_ok on the drain of a 4/4 um ncore copy moved ncore and
the outputs by 1 % at the trip, so the floor bench read the floor at the trip itself; the ncore
copies of the monitor are now short.

The design is not carried into the reference. A VDDA step still pulls vbg down some 8 mV for
0.4 us, so the response at 20 mV overdrive is 92 to 362 ns against 20 ns, and the bandgap takes
1.5 to 2.5 us to settle at a wake (its amplifier slews bgp from VDDA over some 2 pF, and vbg and
the vref-check level overshoot on the way), so ready never rose in the wake bench at tt. A
settled bandgap level at power-up, a faster amplifier within the current budget (quiescent current
169.5 uA at tt with it) and a release sigma under 3.5 mV at ff_hot remain to be found.

A bandgap monitor that balances its own branches
------------------------------------------------

The bandgap monitor's slow wake came from its loop amplifier, so a loop-free level was tried. Two
substrate PNP branches hang from VDDA through high-po resistors: Q1 (one unit) under Ra1, and Q2
(24 units) under Ra2 and Rb1, with Ra1 a quarter of Ra2. The emitter of Q1 and the node above Rb1
meet when Rb1 carries the dVbe of a 96 to 1 density ratio, that is at VDDA = Vbe + (Ra2/Rb1) dVbe,
and a comparator on those two nodes trips there with no amplifier, start-up or bias of its own. The
level rises 0.9 mV/K, which follows the outputs' floor: on the monitor bench it trips at 1.473 V at
ss_cold, 1.515 V at tt and 1.564 V at ff_hot, and over the crossings at 1.467 to 1.569 V. The floor
margin was positive at every corner and crossing run (at least 8.0 mV, at ff_hot), and the release
at the mean plus 3 sigma over 30 samples read 1.586 V at ff_hot (5.1 mV sigma) and 1.486 V at
ss_cold_rlow (4.4 mV sigma). Quiescent current at tt was 169.1 uA.

Two faults were met, and the design is not carried into the reference. Between the two compared
nodes the branches give only 0.12 of a VDDA change, 2.5 mV for 20 mV of overdrive, so every
comparator offset reaches the trip eight times over. A pair of 250 um2 and a cascoded
resistor-loaded preamplifier ahead of two further stages hold the sigma near 5 mV but answer in 39
to 58 ns at 20 mV overdrive. A faster chain (a 125 um2 pair, 90 kohm loads) answered in 26 to 31 ns
with 10.1 mV sigma at ff_hot. The first comparator, with a mirror load, took 450 ns, because node
n2 (150 to 230 kohm) settles slowly after a VDDA step; a capacitive divider matched at ff_hot (Cn2t,
Cn2b) then moved it at once. At a wake from a long power-down the comparator read good for 26 to
50 ns while its bias came up, with e1 0.19 V above n2, and n2 then took over 1 us to charge through
Ra2 into some 1.3 pF. In the wake bench at tt, ref_ok rose twice in the first wake and en to ready
was 3.22 us, while later wakes after 1 us of power-down took 0.26 us from en to ref_ok. The modes,
supply, start-up and pd benches and the wake at ss_cold were not run with it. A stage chain with
more gain per current, an output that holds bad until every stage is biased, and a precharge of n2
remain to be found.
