# menbias: power-down bias macro for column readout

menbias biases the column-parallel readout of a SKY130 image sensor and powers down between
frames. A self-biased constant-gm reference with cascoded mirrors sets one current, which holds
within a fraction of a percent per volt of VDDA. A cascoded NMOS mirror bank copies it into eight
10 uA column sinks, and the same current through a res_high_po resistor gives a 1.0 V node that a
two-stage follower drives onto the bias line. A wake-up sequencer on the digital supply waits for
the reference, releases the start-up circuit, enables the buffer and raises `ready` a pin-set
number of clock cycles later. Every output settles within 3 us of `en`.

The line buffer uses indirect compensation. Its input pair is a self-cascode of nfet_01v8_lvt over
nfet_01v8, and the compensation capacitor (3.2 pF of cap_mim_m3_1) returns from the output to the
low-impedance midpoint of the non-inverting half. There is no right-half-plane zero, one capacitor
serves with and without the line, and an input step is followed at a rate set by the stage
currents, since the midpoint moves with the input and the capacitor carries little current. From
a still input, as in a wake from 0 V, the capacitor does carry the output's slew, so the line
rises at the midpoint current over Cc.

```
        VDDD                                      VDDA
         |                                         |
 clk --> menbias_seq ---- stup_rel, buf_en ----> menbias_pdsw ---- clamps on pbias, ncore, nbias, vcas, vline
 en  -->  (clock gated by pd)                    (level shifters; on, on_b, arm, buf_on)
 pd  -->                  <------- ref_ok -------    | on, arm         ^ det
 count[5:0] --> ready                                v                 |
                                 menbias_ref (cascoded beta multiplier, detector, injector,
                                   | pbias, pcas       VDDA monitor, line branch) | vref = I x Rline
                                   v                                            v
                             menbias_mirror                 on_b, buf_on --> menbias_buffer --> vline
                               iout[0..7]                                     (20 pF, 4 x 50 ohm)
```

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDDA, VSS | | supply | analog supply and ground |
| VDDD | | supply | digital supply of the sequencer |
| pd | VDDD | in | power-down, high = off; gates the clock and resets the sequencer |
| en | VDDD | in | wake request; turns the reference and mirror on at once, with no clock latency |
| clk | VDDD | in | 10 MHz |
| count[5:0] | VDDD | in | clock cycles from buffer enable to `ready`; counts below 9 act as 9 |
| ready | VDDD | out | the wake is complete: every output has settled, and the reference and VDDA are good |
| iout0 to iout7 | VDDA | out | 10 uA sinks into the columns |
| vline | VDDA | out | buffered bias line, 1.0 V at typical |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| VDDD, independent of VDDA | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock | | 10 | | MHz |
| Column voltage at iout | 0.5 | | 1.5 | V |
| Column load, each | | 5 | | pF |
| Line load, four 50 ohm sections | | 20 | | pF |
| count, datasheet setting | | 16 | | cycles |

At -20 C and a VDDA of 1.62 V on slow-NMOS silicon (ss with low resistors and capacitors, and sf),
a part whose VDDA monitor releases above the supply never raises `ref_ok`, so it never wakes. At ss
with low resistors and capacitors that is a part 2.6 sigma high (30 mismatch samples of the
schematic on commit 5ab2b10, `doc/crossings.rst`; listed in `signoff/pending`); at sf, mismatch
samples of the monitor were seen releasing above 1.62 V.

## Electrical characteristics

Minimum and maximum are over tt, ss_cold and ff_hot (and column voltages of 0.5 and 1.5 V where
the bench runs both), and typical is tt. Every figure comes from the CI run of commit {commit}
(`signoff run` of `signoff/menbias.toml` and `signoff/menbias_buffer.toml`). The last column names
the bench and what it simulated. In the whole-macro and block benches the buffer is its extracted
layout and the reference, mirror bank and switches are schematics with estimated wire loads, which
signoff's own table labels "on the schematic" by the least-drawn block.

{electrical_table}

The quiescent current is specified at typical only (at most 200 uA).

## Sequence

With `pd` low, `en` rising turns the reference and the mirror bank on through the level shifters
and arms the start-up injector. The reference's detector raises `ref_ok` once the core carries its
own current and VDDA is above the monitor's trip level. The sequencer synchronises `ref_ok` and
takes it only after three samples in a row are high, then sets `stup_rel` and `buf_en` on one
clock edge. This disarms the injector and enables the buffer. `ready` rises `count` cycles after
that edge.

| Step | Time | Source |
|---|---|---|
| `en` to `ref_ok` | {en_to_ref_ok} us | wake bench, three corners, four clock phases |
| `ref_ok` to `stup_rel` and `buf_en` | the fifth clock edge after `ref_ok` rises | `rtl/menbias_seq.sv`, sequencer bench |
| `buf_en` to `ready` | `count` clock cycles | `rtl/menbias_seq.sv`, sequencer bench |
| `en` to `ready` at count 16 | {en_to_ready} us | wake bench, three corners, four clock phases |

The count sets how long `ready` waits after the buffer is enabled. At the datasheet count of 16,
`ready` rises at least {ready_margin_min} us after every output has settled ({ready_margin_where}).
Counts below 9 act as 9, which keeps `ready` at least {floor_margin_min} us after every output has
settled at the worst corner ({floor_margin_where}) and clock phase (count bench, count 0).

![Wake-up at three corners](menbias_wake.png)

During a wake the start-up injector drives the reference above its final current, so each output
briefly sinks more than its final current before it settles (the spike in the plot), and vref
peaks at {vref_peak} V. A column that must not see this current must wait for `ready`.

`en` low or `pd` high resets the sequencer at once and returns every control to its power-down
state. If `ref_ok` falls, however briefly, `ready` falls with it through a single gate, and the same
low resets the `ref_ok` synchroniser and the ready flop at once. `stup_rel` and `buf_en` fall on the
next clock edge, and the whole sequence runs again: three synchronised samples of `ref_ok`, the
release, and `count` cycles. A `ref_ok` low that lies between two clock edges therefore still
restarts the wake. `arm` also follows `ref_ok` low, so the injector is armed whenever the reference
is not good, whatever state the sequencer's flops took at power-up.

## Power-down

In power-down every control is low except `pd`. The reference and mirror are off, the clamps hold
pbias at VDDA and ncore, nbias, vcas and the line at VSS, so every wake starts from a line at 0 V.
The clock is gated by a single sky130_fd_sc_hd__and2b_1 cell at the pin, so no flip-flop toggles.
The power-down current is at most {ipd_max} uA at ff_hot with VDDA at 1.98 V, VDDD at 1.62 or
1.98 V, the outputs held at 1.5 V and the clock running (pd bench, both supplies counted).

## Mode changes

Any mode change restarts the wake from the beginning. The cases below are run on transistors at
every corner in the mode-change bench, after `ready` has risen:

| Event | Behaviour |
|---|---|
| `en` low for 20, 50, 90 or 150 ns, across or between clock edges | the sequencer resets at once, the clamps act, and the next wake runs as from power-down |
| `en` low for 1 us, `pd` high for 200 ns or 2 us during a wake | as above |
| VDDA to 0 V, 1.0 V or 1.4 V for 1 us with 100 ns edges | `ref_ok` falls on the VDDA monitor, `ready` falls with it, and the wake restarts when VDDA is back |
| VDDA to 1.3 V for 40 ns with 10 ns edges, between two clock edges | as above: the low resets the sequencer's synchroniser, so the whole wake runs again |
| VDDA from the corner's supply to 1.62 V in 100 ns for 1 us, inside the range | nothing restarts and `ready` stays high; the outputs move by their supply rejection (see below) |

`ready` stays high for at most {ready_invalid_max} ns while an output is out of its band, and every
output is valid with `ready` high again at most {recovery_max} us after the event ends.

The VDDA monitor compares a diode below VDDA with a tap of vref, with hysteresis. Over 30
mismatch samples at each of the three corners it trips at {trip_span} V and releases at
{release_span} V, and its release at the mean plus 3 sigma is at most {release_3sigma_max} V. It
answers within {response_span} ns of its trip at 20 mV of overdrive (monitor bench). On a slow fall of VDDA with the buffer on, the trip less the supply at which the first output
leaves its band is {floor_margin_least} mV at worst ({monitor_floor_where}). Where it is negative,
`ready` can stay high while the line leaves its band on a slow fall of VDDA below 1.62 V, before
the monitor trips (floor bench; listed as open in `signoff/pending`).
A step of VDDA anywhere inside 1.62 to 1.98 V, even with 10 ns edges, drops neither `ref_ok` nor
`ready` (supply bench, below).

## Line accuracy, noise and supply rejection

The line follows vref, which is the reference current through a res_high_po resistor, so its level
tracks the reference over the corners ({vref[ss_cold]} V at ss_cold, {vref[tt]} V at tt,
{vref[ff_hot]} V at ff_hot). Against vref the settled line is within {line_vref_max} mV at every
corner, and the follower's error stays within {follow_max} mV over vref plus and minus 75 mV. The
buffer's offset is {offset_sigma} mV sigma over 30 fixed-seed mismatch samples at tt.

The line's noise at the far end, from .noise at the operating point from 1 kHz to 10 MHz, is
{noise[tt]} mV rms at tt, {noise[ss_cold]} mV at ss_cold and {noise[ff_hot]} mV at ff_hot, most of
it from the vref node. The supply rejection from VDDA to the line is {psrr_1k} dB at 1 kHz over the
corners, {psrr_100k} dB at 100 kHz and {psrr_1m} dB at 1 MHz. Each output current moves
{psrr_iout} %/V with VDDA.

![Line noise density and supply rejection](menbias_noise_psrr.png)

The buffer's loaded phase margin falls from {pm_5p} degrees with 5 pF of line to {pm_80p} degrees
with 80 pF over the corners. A step of the input from 0.9 to 1.1 V and back settles to 1 mV within
{step_max} us. The falling edge is slewed by the output sink, and the line undershoots the new level
by {undershoot[ss_cold]} mV at ss_cold, {undershoot[tt]} mV at tt and {undershoot[ff_hot]} mV at
ff_hot before it settles.

![Phase margin against line capacitance](menbias_pm_cline.png)

![Step response](menbias_step.png)

Each output stays within 1% of its value at a 1.0 V column down to {compliance[tt]} V at tt,
{compliance[ss_cold]} V at ss_cold and {compliance[ff_hot]} V at ff_hot.

![Output current against column voltage](menbias_iout_vcol.png)

## Supply steps

`ready` means that the wake is complete. A step of VDDA inside 1.62 to 1.98 V after `ready` moves
the settled outputs by their supply rejection and restarts nothing, and `ready` stays high through
it. The supply bench steps VDDA from 1.98 to 1.62 V and back (from 1.62 V up and back at ss_cold)
with a 3 us hold, and neither `ref_ok`, `buf_en` nor `ready` moves at any corner. The moves of the
far end of the line and of each output against their values before the step are:

| VDDA edges | Line move (mV) | Output move (%) |
|---|---|---|
| 1 us | {line_move_1us} | {iout_move_1us} |
| 100 ns | {line_move_100ns} | {iout_move_100ns} |
| 10 ns | {line_move_10ns} | {iout_move_10ns} |

50 mV of ripple on VDDA at 1 MHz moves the line {ripple_line} mV peak to peak, from the rejection at
1 MHz. The moves come from the edge and not from the level, so a dip below 1.62 V that stays above
the monitor's trip moves the outputs in the same way, and no level monitor flags it. The 100 ns
figures come from `make datasheet` on commit {extra_commit}, the others from the CI run.

![Supply steps](menbias_supply.png)

## Sleeping between frames

The curve below comes from the real-number model with the parameters of its tt run in the same CI
run. Between two readouts the macro is put in power-down and woken 3 us before the next readout, so
that `ready` is high when it starts. The wake costs {model_charge} nC in the model
({wake_charge_tt} nC on transistors at tt in the first 3 us of the wake bench), while staying awake
draws {awake_ua} uA, so the average current of a sleeping macro is the power-down current plus the
wake's charge spread over the gap: {sleep_5us} uA for a 5 us gap, {sleep_100us} uA for 100 us and
{sleep_10ms} uA for 10 ms. Sleeping saves current for every gap longer than the 3 us lead.

![Average supply current against frame gap](menbias_sleep.png)

The model's wake against the transistors' at the three corners, from the model bench of the same
run (line and iout0 from `en`, solid on transistors and dashed in the model):

![Wake-up, transistors and real-number model](menbias_model_wake.png)

## Sequencer implementation

The sequencer (`rtl/menbias_seq.sv`, 14 flip-flops) goes through the stock OpenROAD flow on
sky130_fd_sc_hd (`flow/run.sh`), timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners with a 5% derate on cell and net delays at 10 MHz. The clock gate is one
sky130_fd_sc_hd__and2b_1 at the `clk` pin with no buffer ahead of it, and `ready` is one
sky130_fd_sc_hd__and2_2 of the counter's flag and `ref_ok`. The routed netlist is what every
transistor bench simulates.

| Figure | Value |
|---|---|
| worst slack over setup and hold at both corners | {seq_slack} ns |
| worst setup slack, worst hold slack | {seq_setup} ns, {seq_hold} ns |
| routing, antenna and unrouted-net violations, and markers of the kit's pin-label deck | 0 |

The sequencer's Icarus testbench (`benches/seq_tb.sv`) runs the RTL inside the real-number model.
It starts every flip-flop unknown, applies the reset by `pd` and, in a second run, by `en`, and
checks {seq_checks} conditions: release on the fifth clock edge after `ref_ok`, `ready` exactly
`count` cycles after `buf_en` for every count from 0 to 63 with the floor of 9, `ready` low with
`ref_ok`, a full rerun after `ref_ok` lows of 10, 30, 60 and 90 ns between and across clock edges,
restarts after `en` and `pd` pulses of 20 to 150 ns at four placements against the clock and three
phases of the wake, and no gated clock edge in power-down. It reports no failure.

## Layout

The buffer core is drawn (`layout/menbias_buffer.tcl`, Magic's device generators): the input pair
as common-centroid rows with dummies, the loads interdigitated, the tail, the midpoint sinks and the
tail diode in one common-centroid row (dummy, tail, mid_n, mid_p, diode, mid_p, mid_n, tail,
dummy), and the compensation capacitor as four MIM units beside the pair. It is clean in DRC and
matched in LVS, and every bench simulates its extracted netlist. The reference, mirror bank and
switches are not drawn yet.

![Drawn buffer](menbias_buffer_layout.png)

## How the figures were made

Every table and number above comes from the CI run of commit {commit}, at the corners tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low),
gathered by `scripts/datasheet.py collect` into `doc/datasheet_values.csv` and written by
`scripts/datasheet.py render`. The phase margin against line capacitance, the column-voltage sweep,
the noise and the 100 ns supply steps come from `make datasheet` on commit {extra_commit}, which
runs those decks at the three corners, and the sleep curve from the model with the CI run's
parameters at tt. The plots are drawn by `scripts/datasheet.py plots` from the same runs. The
crossings of the specification's ranges that the three corners do not cover are recorded in
`doc/crossings.rst`.
