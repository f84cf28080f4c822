# menbias: power-down bias macro for column readout

menbias biases the column-parallel readout of a SKY130 image sensor and powers down between
frames. A self-biased constant-gm reference with cascoded mirrors sets one current, which holds
within a fraction of a percent per volt of VDDA. A cascoded NMOS mirror bank copies it
into eight 10 uA column sinks, and the same current through a res_high_po resistor gives a 1.0 V
node that a two-stage follower drives onto the bias line. A wake-up sequencer on the digital supply
waits for the reference, releases the start-up circuit, enables the buffer and raises `ready` a
pin-set number of clock cycles later. Every output settles within 3 us of `en`.

The line buffer uses indirect compensation. Its input pair is a self-cascode of nfet_01v8_lvt over
nfet_01v8, and the compensation capacitor (3.2 pF of cap_mim_m3_1) returns from the output to the
low-impedance midpoint of the non-inverting half. There is no right-half-plane zero, one capacitor
serves with and without the line, and an input step is followed at a rate set by the stage
currents, since the midpoint moves with the input and the capacitor carries little current. From
a still input, as in a wake from 0 V, the capacitor does carry the output's slew, so the line
rises at the midpoint current over Cc (2.3 to 5.1 V/us over the corners).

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
| ready | VDDD | out | every output valid |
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

## Electrical characteristics

Minimum and maximum are over tt, ss_cold and ff_hot (and column voltages of 0.5 and 1.5 V where
the bench runs both), and typical is tt. "Schematic" marks a figure from the whole-macro or block
benches, in which the buffer is its extracted layout and the other analog blocks are schematics;
"extracted" marks the buffer's own configuration; "model" marks the real-number model.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench, source |
|---|---|---|---|---|---|---|
| Output current, each | columns at 0.5 and 1.5 V | 8.27 | 10.45 | 13.75 | uA | bank, schematic |
| Output mismatch, one output against the mean of eight | sigma of 30 samples, tt | | 0.68 | | % | bank, schematic |
| Line voltage | settled, tt | | 1.001 | | V | wake, schematic |
| Line against vref | settled | 0.27 | 0.44 | 1.21 | mV | wake, schematic |
| Follower error | vref plus and minus 75 mV | 0.28 | 0.46 | 1.26 | mV | follow, schematic |
| Buffer offset, line against vref | sigma of 30 samples, tt | | 1.73 | | mV | offset, schematic |
| Wake-up time | `en` to every current within 1% and the line within 2 mV, four clock phases | 1.25 | 1.25 to 1.28 | 1.39 | us | wake, schematic |
| `en` to `ready` | count 16, four clock phases | 2.22 | 2.30 to 2.37 | 2.45 | us | wake, schematic |
| `ready` after the last output settles | count 16 | 0.87 | 1.04 to 1.12 | 1.12 | us | wake, schematic |
| `ready` after the last output settles | count 0, acting as the floor of 9, two clock phases | 0.17 | 0.34 to 0.42 | 0.42 | us | count, schematic |
| Reference start-up | VDDA ramps of 1 and 20 us, `en` after 1.5 us low and after 50 ns low | 0 | | 1.18 | us | startup, schematic |
| Quiescent supply current, VDDA and VDDD | outputs excluded, tt | | 168.6 | | uA | wake, schematic |
| Power-down supply current, VDDA and VDDD | ff_hot, 1.98 V, outputs at 1.5 V, clock running | | | 0.042 | uA | pd, schematic |
| Phase margin, 20 pF line | | 78.7 | 82.8 | 86.5 | deg | loop, schematic |
| Phase margin, no line | | 84.0 | 86.9 | 89.6 | deg | loop, schematic |
| Step settling to 1 mV | 0.9 to 1.1 V and back | 0.099 | 0.11 to 0.17 | 0.20 | us | step, schematic |
| Closed-loop overshoot | 10 mV step, with and without the line | 0 | 1.6 | 2.1 | % | ring, schematic |
| Supply rejection, VDDA to the far end of the line | 1 kHz | 47.6 | 49.6 | 49.6 | dB | psrr, schematic |
| Output current against VDDA | each output, dc | 0.11 | | 0.27 | %/V | psrr, schematic |
| Line move on a VDDA step of 0.36 V and back | 1 us edges | 6.3 | | 8.4 | mV | supply, schematic |
| Output move on a VDDA step of 0.36 V and back | 1 us edges | 0.38 | | 0.63 | % | supply, schematic |
| Line move, output move on the same step | 10 ns edges | | | 31.1, 5.9 | mV, % | supply, schematic |
| `ready` high with an output out of band | each mode change | 0 | | 69.5 | ns | modes, schematic |
| Recovery after a mode change | to every output valid and `ready` high | 2.02 | | 2.42 | us | modes, schematic |
| VDDA monitor trip, release | VDDA falling slowly, rising slowly | 1.531, 1.544 (tt) | | | V | monitor, schematic |
| VDDA monitor response | 20 mV below the trip, 10 ns edge | 11.1 | 12.8 | 13.5 | ns | monitor, schematic |
| Model wake-up time against the transistors | same corner, one wake | 1.8 | 2.6 | 5.8 | % | model, model and schematic |

The table comes from the CI run of commit acfdd0c, except the monitor's figures, which come from
`signoff sim` of the monitor bench on the same design (three corners and seven crossings: trip 1.486
to 1.578 V, release 1.501 to 1.589 V), and the model's agreement, which comes from the model bench
at the three corners on commit aecbf83, after the refit of commit df31cb8. The plots further down and the noise and phase-margin
figures in the text come from `make datasheet` on the design before the reference was cascoded
(commit 971d344) and were not made again for this design. The quiescent current is specified at
typical only (at most 200 uA); at ss 85 C 1.62 V it reads 194.8 uA (model bench at that crossing).

## Sequence

With `pd` low, `en` rising turns the reference and the mirror bank on through the level shifters
and arms the start-up injector. The reference's detector raises `ref_ok` once the core carries its
own current and VDDA is above the monitor's trip level. The sequencer synchronises `ref_ok` and
takes it only after three samples in a row are high, then sets `stup_rel` and `buf_en` on one
clock edge. This disarms the injector and enables the buffer. `ready` rises `count` cycles after
that edge.

| Step | Time | Source |
|---|---|---|
| `en` to `ref_ok` | 0.20 to 0.43 us | bank bench, schematic, ff_hot to ss_cold |
| `ref_ok` to `stup_rel` and `buf_en` | the fifth clock edge after `ref_ok` rises | `rtl/menbias_seq.sv`, sequencer bench |
| `buf_en` to the line within 2 mV of vref | 0.50 us at ss_cold | wake bench, extracted buffer; the buffer's bias has started with `on` |
| `buf_en` to `ready` | `count` clock cycles | `rtl/menbias_seq.sv`, sequencer bench |
| `en` to `ready` at count 16 | 2.22 to 2.45 us | wake bench, four clock phases |

The count sets how long `ready` waits after the buffer is enabled. At the datasheet count of 16,
`ready` rises at least 0.87 us after every output has settled (ff_hot). Counts below 9 act as 9,
which keeps `ready` at least 0.17 us, more than one clock period, after every output has settled at
the worst corner (ff_hot) and clock phase (count bench, count 0). Counts above about 20 take `en`
to `ready` past 3 us at ss_cold.

![Wake-up at three corners](menbias_wake.png)

During a wake the start-up injector drives the reference above its final current, so each output
sinks up to 23 to 40 uA for about 0.2 us before it settles (the spike in the plot), and vref rises
to about 1.6 V. A column that must not see this current must wait for `ready`.

`en` low or `pd` high resets the sequencer at once and returns every control to its power-down
state. If `ref_ok` falls, however briefly, `ready` falls with it through a single gate, and the same
low resets the `ref_ok` synchroniser and the ready flop at once. `stup_rel` and `buf_en` fall on the
next clock edge, and the whole sequence runs again: three synchronised samples of `ref_ok`, the
release, and `count` cycles. A `ref_ok` low that lies between two clock edges therefore still
restarts the wake. Every control moves once in a wake.

## Power-down

In power-down every control is low except `pd`. The reference and mirror are off, the clamps hold
pbias at VDDA and ncore, nbias, vcas and the line at VSS, so every wake starts from a line at 0 V.
The clock is gated by a single sky130_fd_sc_hd__and2b_1 cell at the pin, so no flip-flop toggles.

The power-down current is 0.06 uA at ff_hot with VDDA and VDDD at 1.98 V, the outputs held at
1.5 V and the clock running, and about 2 nA at tt (pd bench, both supplies counted, the routed
sequencer as the kit's cells).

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

`ready` stays high for at most 69.5 ns while an output is out of its band, and every output
is valid with `ready` high again at most 2.42 us after the event ends. The VDDA monitor is
a comparator of a diode below VDDA against a tap of vref, and it answers within 8.3 to 16.5 ns of
its trip at 20 mV of overdrive over the three corners and the seven crossings (monitor bench). It
trips at 1.531 V and releases at 1.544 V at tt, and over the corners and crossings it trips at 1.486
to 1.578 V and releases at 1.501 to 1.589 V. `ready` therefore falls when VDDA drops below 1.49 to
1.58 V, and a wake needs VDDA above 1.50 to 1.59 V. A step of VDDA anywhere inside 1.62 to 1.98 V,
even with 10 ns edges, drops neither `ref_ok` nor `ready` (supply bench, below).

## Line accuracy, noise and supply rejection

The line follows vref, which is the reference current through a res_high_po resistor, so its level
tracks the reference over the corners (0.83 V at ss_cold, 0.99 V at tt, 1.21 V at ff_hot). Against
vref the settled line is within 1.2 mV at every corner, and the follower's error stays within
1.25 mV over vref plus and minus 75 mV, which covers vref's spread under mismatch (20.5 mV sigma at
tt). The buffer's offset is 1.75 mV sigma over 30 fixed-seed mismatch samples at tt.

The line's noise at the far end, referred from .noise at the operating point, was 0.61 mV rms from
1 kHz to 10 MHz at tt before the reference was cascoded, most of it from the vref node; it was not
measured again. The supply rejection from VDDA to the line is 47.6 to 49.6 dB at 1 kHz over the
corners (psrr bench), about 40 dB at 100 kHz and 24 dB at 1 MHz at tt, against 22 dB and 10.5 dB
before. The reference's core mirrors are cascoded from biases of its own, one NMOS cascode serves
the eight M2 devices so that pbias carries about 60 fF to VSS, and the line has a branch of its
own: a cascoded NMOS copy of the core current into a PMOS diode, and a PMOS output device with a
cascode near weak inversion. Each output current moves 0.11 to 0.27 %/V with VDDA. The plot below
is from the earlier design.

![Line noise density and supply rejection](menbias_noise_psrr.png)

The buffer's loaded phase margin fell from 76 to 85 degrees at 5 pF to 55 to 69 degrees at 80 pF
over the corners on the earlier design (the plot below). A step of the input from 0.9 to 1.1 V and
back settles to 1 mV within 0.20 us. The falling edge is slewed by the output sink, and the line
undershoots the new level by 34.4 mV (17.2 % of the step) at ss_cold, 26.7 mV at tt and 10.9 mV at
ff_hot before it settles (step bench of the CI run of acfdd0c).

![Phase margin against line capacitance](menbias_pm_cline.png)

![Step response](menbias_step.png)

Each output sinks its current down to a column voltage of 0.3 V at tt and ss_cold within 1% of its
value at 1.0 V, and down to 0.35 V at ff_hot.

![Output current against column voltage](menbias_iout_vcol.png)

## Supply steps

`ready` means that every output has settled after a wake. A step of VDDA inside 1.62 to 1.98 V
after `ready` moves the settled outputs by their supply rejection and restarts nothing: the supply
bench steps VDDA from 1.98 to 1.62 V and back (from 1.62 V up and back at ss_cold) with a 3 us hold,
and neither `ref_ok`, `buf_en` nor `ready` moves at any corner with 10 ns or 1 us edges. With 1 us
edges the far end of the line moves at most 8.4 mV (ff_hot) and each output at most 0.63 %
(ss_cold). With 10 ns edges the moves are 31.1 mV and 5.9 %, and they settle within the hold. A sag
from the corner's supply to 1.62 V in 100 ns, in the mode-change bench, likewise leaves `ready`
high. These bounds come from the CI run of commit acfdd0c on the schematic netlists with the
extracted buffer.

## Sleeping between frames

The curve below comes from the real-number model with the parameters of its tt run. Between two
readouts the macro is put in power-down and woken 3 us before the next readout, so that `ready` is
high when it starts. The wake then costs about 0.37 nC, while staying awake draws 155 uA, so the
average current of a sleeping macro is the power-down current plus the wake's charge spread over
the gap: 74 uA for a 5 us gap, 3.7 uA for 100 us and 0.039 uA for 10 ms. Sleeping saves current
for every gap longer than the 3 us lead, so the shortest gap worth sleeping through is the wake
time itself. On transistors the first 3 us of a wake draw 0.40 nC at tt (0.37 nC in the model).

![Average supply current against frame gap](menbias_sleep.png)

The model's wake against the transistors' at the three corners is plotted below, from `make
datasheet` on the earlier design (commit 971d344); line and iout0 from `en`, solid on transistors
and dashed in the model.

![Wake-up, transistors and real-number model](menbias_model_wake.png)

## Sequencer implementation

The sequencer (`rtl/menbias_seq.sv`, 14 flip-flops) goes through the stock OpenROAD flow on
sky130_fd_sc_hd (`flow/run.sh`), timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners with a 5% derate on cell and net delays at 10 MHz. The clock gate is one
sky130_fd_sc_hd__and2b_1 at the `clk` pin with no buffer ahead of it, and `ready` is one
sky130_fd_sc_hd__and2_2 of the counter's flag and `ref_ok`. The clock tree behind the gate is
three sky130_fd_sc_hd__clkbuf_1 cells. The routed netlist (92 cells, 27 of them taps) is what
every transistor bench simulates.

| Figure | Value |
|---|---|
| worst slack over setup and hold at both corners | 0.230 ns (hold) |
| worst setup slack | 17.4 ns |
| routing, antenna and unrouted-net violations, and markers of the kit's pin-label deck | 0 |

The sequencer's Icarus testbench (`benches/seq_tb.sv`) runs the RTL inside the real-number model.
It starts every flip-flop unknown, applies the reset by `pd` and, in a second run, by `en`, and
checks 5828 conditions: release on the fifth clock edge after `ref_ok`, `ready` exactly `count`
cycles after `buf_en` for every count from 0 to 63 with the floor of 9, `ready` low with `ref_ok`,
a full rerun after `ref_ok` lows of 10, 30, 60 and 90 ns between and across clock edges, restarts after `en`
and `pd` pulses of 20 to 150 ns at four placements against the clock and three phases of the
wake, and no gated clock edge in power-down. It reports no failure.

## Layout

The buffer core is drawn (`layout/menbias_buffer.tcl`, Magic's device generators): the input pair
as common-centroid rows with dummies, the loads interdigitated, the tail, the midpoint sinks and the
tail diode in one common-centroid row (dummy, tail, mid_n, mid_p, diode, mid_p, mid_n, tail, dummy), and the compensation capacitor as
four MIM units beside the pair. It is clean in DRC and matched in LVS, and every bench
simulates its extracted netlist. The reference, mirror bank and switches are not drawn yet.

![Drawn buffer](menbias_buffer_layout.png)

## How the figures were made

The electrical table and every figure in the text that a row judges come from one `signoff run
signoff/menbias.toml` (CI) on the commit named under the table, at the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Every bench
simulates the buffer from its extracted layout, and the reference, mirror bank and switches from
their schematic netlists with junction areas and estimated wire loads; signoff labels such a row
"on the schematic" by its least-drawn block. The sequencer is the routed netlist of the flow, as the
kit's transistor cells. The buffer alone, in its own configuration (`signoff/menbias_buffer.toml`),
is judged after extraction only.

The plots, the phase margin against line capacitance, the column-voltage sweep, the noise and the
supply rejection come from `make datasheet` on the same design, which runs the decks named in the
Makefile at the three corners, the model bench at each corner and the sleep curve from the model.
The model's figures are marked as such wherever they appear.

The crossings of the specification's ranges that the three corners do not cover are recorded in
`doc/crossings.rst`.
