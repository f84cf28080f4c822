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
