Crossings
=========

The corners of the sign-off configuration are tt, ss_cold and ff_hot. The crossings below combine
the specification's ranges in the ways those three corners do not. Each block's shortest bench was
run once at each crossing, outside CI, on the schematic netlists of commit 3c4c9ca, with

.. code-block:: sh

   make crossings

which runs ``signoff sim signoff/crossings/menbias_crossings.toml BENCH --corner ...`` for the
loop, follow, step, bank, monitor, pd and wake benches (wake at ``vcol`` 1.5 V only, with
``--at vcol=1.5``). The bank's mismatch figures are 30 fixed-seed samples at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA, VDDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_rlow
     - ss
     - 1.62
     - -20
     - low
   * - ss_hot_low
     - ss
     - 1.62
     - 85
     - typical
   * - ff_cold_low
     - ff
     - 1.62
     - -20
     - typical
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - typical
   * - ff_hot_rhigh
     - ff
     - 1.98
     - 85
     - high
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical

Results
-------

In the run on commit 3c4c9ca described above, every row of the sign-off configuration held at
every crossing, so no crossing was added as a corner of ``signoff/menbias.toml``. The sections
below list the misses found at the crossings since. The line level row (0.98 to 1.02 V) applies at tt alone, since
vref follows the reference current through a resistor. The wake stretch row (1.5 us) is missed at
every crossing but fs, as at ss_cold; it gates nothing. Follow is the largest error over the
crossing's vref plus and minus 75 mV, step the slower of the two edges, iout the eight outputs at a
0.5 V and a 1.5 V column, ipd the larger of VDDD at 1.62 V and 1.98 V, and the wake figures the
worst of the four wakes of one run.

.. csv-table::
   :header: "Crossing", "pm loaded / unloaded (deg)", "follow (mV)", "step (us)", "iout (uA)", "mismatch sigma (%)", "vref sigma (mV)", "trip / release (V)", "ipd (uA)", "wake (us)", "en to ready (us)", "ready margin (us)"

   "ss_cold_rlow", "74.2 / 81.9", "0.24", "0.14", "11.66 to 11.68", "0.66", "20.2", "1.557 / 1.587", "0.002", "1.61", "2.60", "0.99"
   "ss_hot_low", "76.1 / 83.0", "0.37", "0.19", "12.54 to 12.56", "0.51", "20.5", "1.531 / 1.560", "0.003", "1.72", "2.62", "0.90"
   "ff_cold_low", "75.8 / 82.2", "0.44", "0.18", "9.15 to 9.16", "0.71", "18.8", "1.505 / 1.535", "0.002", "1.66", "2.45", "0.78"
   "ff_hot_low", "74.6 / 81.6", "1.04", "0.20", "11.78 to 11.80", "0.52", "18.9", "1.496 / 1.530", "0.022", "1.62", "2.50", "0.88"
   "ff_hot_rhigh", "77.6 / 82.9", "1.34", "0.25", "10.45 to 10.46", "0.54", "21.5", "1.469 / 1.505", "0.022", "1.65", "2.30", "0.65"
   "sf", "76.8 / 82.9", "0.36", "0.16", "10.74 to 10.76", "0.60", "21.7", "1.558 / 1.587", "0.002", "1.58", "2.40", "0.81"
   "fs", "74.2 / 81.1", "0.75", "0.19", "10.91 to 10.92", "0.60", "19.5", "1.474 / 1.507", "0.004", "1.52", "2.37", "0.85"

In the wake runs ``ref_ok`` and ``buf_en`` rose exactly once in every wake at every crossing, the
line's largest move away from vref after its first approach was at most 0.11% of vref, and every
run completed with the sequencer as kit cells. The buffer's figures at these crossings come from
its schematic. The falling-supply detector was added to the reference after these runs. It is held
off until start-up is released, and it was run at the seven crossings only in a scratch deck of the modes bench's 1.4 V sag, where ``ready`` stayed
high with an output out of band for 32 to 90.5 ns (ss_hot_low the worst, against 100 ns). The
other figures above were not run again on it.

Cascoded reference at the hot 1.62 V crossings
----------------------------------------------

After the reference was cascoded and given a line branch of its own, the psrr, monitor and opinfo
benches were run once at the two hot 1.62 V crossings on the schematic netlists of commit acfdd0c
(``signoff sim signoff/crossings/menbias_crossings.toml BENCH --corner ss_hot_low,ff_hot_low``,
opinfo with ``--schematic``). The opinfo margins are Vsd minus Vdsat of the line's output device
(XMlo) and its cascode (XMloc), at the operating point and again with vref lifted by 61 mV, three
sigma of its mismatch spread, by a bench-side current into the vref node.

.. csv-table::
   :header: "Crossing", "line rejection at 1 kHz / 100 kHz / 1 MHz (dB)", "outputs (%/V)", "monitor trip / release (V)", "monitor response (ns)", "output device margin, 3 sigma (mV)", "cascode margin, 3 sigma (mV)"

   "ss_hot_low", "40.0 / 35.3 / 20.4", "0.23", "1.538 / 1.552", "10.8", "94.5", "76.6"
   "ff_hot_low", "39.6 / 35.7 / 21.4", "0.18", "1.507 / 1.522", "9.8", "95.2", "72.5"

The line's rejection at 1 kHz is 39.6 dB at ff_hot_low, 0.4 dB short of the 40 dB of the project's
row ``psrr_line``, which is met at tt, ss_cold and ff_hot. The miss is listed in
``signoff/pending``. The mode-change bench's VDDA dips were not run again at these two crossings on
the final design, so the 81 to 89 ns of ``ready`` high with an output out of band that they gave
before the monitor was replaced have no newer figure here.

Model at two further corners
----------------------------

The model bench was run on the same commit at ss, 85 C, 1.62 V with typical resistors and
capacitors (ss_hot_low) and at ff, -20 C, 1.98 V with resistors and capacitors low (ff_cold_rlow,
a corner of ``signoff/crossings/menbias_crossings.toml`` for this run alone), with
``signoff sim signoff/crossings/menbias_crossings.toml model --corner ss_hot_low,ff_cold_rlow``.
The model's buffer delay now comes from the transistor wake, and it follows the monitor's levels
and response and the supply sensitivity of the psrr bench.

.. csv-table::
   :header: "Corner", "wake, transistors (us)", "wake, model (us)", "model against transistors (%)", "before the change (%)"

   "ss_hot_low", "1.384", "1.411", "2.0", "8.6"
   "ff_cold_rlow", "1.028", "1.063", "3.4", "10.7"

The model's parameters in this table were taken again from the bench tables of those two runs after
the reference's fit moved from its 1 % point to 2 mV from its final value (``model/parameters.py``),
and the model was rerun in Icarus; the transistor benches were not run again. With the 1 % fit the
same runs read 4.1 % and 11.3 %, because the cascoded reference's last percent settles faster
than one time constant through its 10 % and 1 % points implies. The buffer delay reads 0 at both
corners, since the line leaves 0 V within a few nanoseconds of ``buf_en`` now that the buffer's
bias starts with ``on``.

Line rejection at the hot 1.62 V crossings
------------------------------------------

The psrr bench was run at the three hot 1.62 V crossings on the schematic netlists of commit
22c789f, without mismatch and with 30 fixed-seed mismatch samples (seeds 1 to 30) at the two worst:

.. code-block:: sh

   signoff sim signoff/crossings/menbias_crossings.toml psrr --corner ff_hot_low_rlow,ff_hot_low,ss_hot_low
   signoff sim signoff/crossings/menbias_crossings.toml psrr --corner ff_hot_low_rlow,ss_hot_low --samples 30

``ff_hot_low_rlow`` is ff, 85 C, 1.62 V with resistors and capacitors low.

.. csv-table::
   :header: "Crossing", "line rejection at 1 kHz / 100 kHz / 1 MHz (dB)", "outputs (%/V)", "1 kHz over 30 samples: mean, sigma, least (dB)", "samples under 40 dB"

   "ff_hot_low_rlow", "35.1 / 33.2 / 19.9", "0.20", "35.0, 2.6, 29.5", "30 of 30"
   "ff_hot_low", "39.6 / 35.7 / 21.4", "0.18", "not run", ""
   "ss_hot_low", "40.0 / 35.3 / 20.4", "0.23", "39.9, 1.9, 35.6", "15 of 30"

The line branch's output cascode is biased from VDDA, so its margin over Vdsat shrinks as vref
rises with temperature and falls with the resistors, and the branch's output conductance rises
there. These misses of the project's row ``psrr_line`` stand in ``signoff/pending``. The outputs'
sensitivity holds at every crossing.

VDDA monitor at the corners and crossings
-----------------------------------------

The monitor and floor benches were run at the three corners and the eight crossings on the
schematic netlists of commit 9ca161f, and the monitor bench with 30 fixed-seed mismatch samples
(seeds 1 to 30) at ss_cold_rlow on commit 5ab2b10, whose reference is the same:

.. code-block:: sh

   signoff sim signoff/crossings/menbias_crossings.toml monitor --samples 0 --corner tt,ss_cold,ff_hot,ss_cold_rlow,ss_hot_low,ff_cold_low,ff_hot_low,ff_hot_low_rlow,ff_hot_rhigh,sf,fs
   signoff sim signoff/crossings/menbias_crossings.toml floor --corner (the same)
   signoff sim signoff/crossings/menbias_crossings.toml monitor --corner ss_cold_rlow --samples 30

The floor is the VDDA at which the first output leaves its band about its value at 1.62 V on the
floor bench's 40 us ramp with the buffer on, and the margin is the trip less the floor.

.. csv-table::
   :header: "Corner or crossing", "trip (V)", "release (V)", "response at 20 mV (ns)", "floor (V)", "floor margin (mV)"

   "tt", "1.531", "1.544", "12.7", "1.364", "168"
   "ss_cold", "1.540", "1.550", "12.7", "1.317", "223"
   "ff_hot", "1.535", "1.552", "13.5", "1.556", "-20.6"
   "ss_cold_rlow", "1.579", "1.589", "9.9", "1.349", "229"
   "ss_hot_low", "1.538", "1.552", "11.9", "1.532", "5.7"
   "ff_cold_low", "1.528", "1.538", "10.6", "1.261", "267"
   "ff_hot_low", "1.508", "1.523", "11.4", "1.537", "-29.1"
   "ff_hot_low_rlow", "1.535", "1.551", "9.6", "1.556", "-21.0"
   "ff_hot_rhigh", "1.486", "1.502", "16.7", "1.503", "-15.8"
   "sf", "1.570", "1.583", "11.5", "1.357", "212"
   "fs", "1.493", "1.505", "14.2", "1.384", "108"

Over the 30 samples at ss_cold_rlow the release is 1.590 V mean with 11.6 mV sigma, so the mean
plus 3 sigma is 1.625 V, against the 1.59 V of the project's row ``monitor_release``, and a part
2.6 sigma high never releases on a 1.62 V supply. At four hot crossings and at ff_hot the monitor
trips below the floor, so ``ready`` can stay high while the line leaves its band on a slow fall of
VDDA. Both rows stand in ``signoff/pending``.

The row ``monitor_release`` runs its 30 samples at tt, ss_cold and ff_hot. On commit 7992707
(``signoff sim signoff/menbias.toml monitor --corner ss_cold,ff_hot``, seeds 1 to 30) the release
reads 1.5506 V mean with 11.3 mV sigma at ss_cold and 1.5522 V with 12.0 mV at ff_hot, so the mean
plus 3 sigma is 1.584 V and 1.588 V, within the row's 1.59 V, while the mean plus 4.5 sigma is
1.601 V and 1.606 V, above the 1.60 V that the plan asks of it.
