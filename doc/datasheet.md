# menbias: power-down bias macro for column readout

menbias biases the column-parallel readout of a SKY130 image sensor and powers down between
frames. A self-biased constant-gm reference sets one current. A cascoded NMOS mirror bank copies it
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
 en  -->  (clock gated by pd)                    (level shifters; on, arm, buf_on)
 pd  -->                  <------- ref_ok -------    | on, arm         ^ det
 count[5:0] --> ready                                v                 |
                                          menbias_ref (beta multiplier, detector, injector,
                                            | pbias   VDDA monitor)  | vref = I x Rline
                                            v                        v
                                      menbias_mirror           menbias_buffer --> vline
                                        iout[0..7]              (20 pF, 4 x 50 ohm)
```

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDDA, VSS | | supply | analog supply and ground |
| VDDD | | supply | digital supply of the sequencer |
| pd | VDDD | in | power-down, high = off; gates the clock and resets the sequencer |
| en | VDDD | in | wake request; turns the reference and mirror on at once, with no clock latency |
| clk | VDDD | in | 10 MHz |
| count[5:0] | VDDD | in | clock cycles from buffer enable to `ready`; 0 behaves as 1 |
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

ELECTRICAL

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
| `ref_ok` to `stup_rel` and `buf_en` | 4 to 5 clock edges | `rtl/menbias_seq.sv`, wake bench |
| `buf_en` to the line within 2 mV of vref | 0.61 to 1.04 us | wake bench, extracted buffer |
| `buf_en` to `ready` | `count` clock cycles | `rtl/menbias_seq.sv`, sequencer bench |
| `en` to `ready` at count 16 | 2.17 to 2.57 us | wake bench, four clock phases |

The count sets how long `ready` waits after the buffer is enabled. At the datasheet count of 16,
`ready` rises at least 0.56 us after every output has settled (ss_cold). `ready` moves by exactly
one period per count, so the margin at another count follows from that figure: counts down to 11
keep `ready` after settling at every corner, and counts above 20 take `en` to `ready` past 3 us at
ss_cold. A count of 0 behaves as 1.

`en` low or `pd` high resets the sequencer at once and returns every control to its power-down
state. If `ref_ok` falls, `ready` falls with it through a single gate, and the sequencer clears
`stup_rel` and `buf_en` at the next synchronised sample and waits for `ref_ok` again. Every
control moves once in a wake.

## Power-down

In power-down every control is low except `pd`. The reference and mirror are off, the clamps hold
pbias at VDDA and ncore, nbias, vcas and the line at VSS, so every wake starts from a line at 0 V.
The clock is gated by a single sky130_fd_sc_hd__and2b_1 cell at the pin, so no flip-flop toggles.

POWERDOWN

## Mode changes

MODES

## Line accuracy, noise and supply rejection

LINE

## Sleeping between frames

SLEEP

## Sequencer implementation

FLOW

## How the figures were made

RUNS
