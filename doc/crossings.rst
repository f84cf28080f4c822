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

Every row of the sign-off configuration held at every crossing, so no crossing was added as a
corner of ``signoff/menbias.toml``. The line level row (0.98 to 1.02 V) applies at tt alone, since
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
