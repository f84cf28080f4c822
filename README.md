# menbias

menbias is a power-down bias macro for the column-parallel readout of a SKY130 image sensor. One
constant-gm reference feeds eight mirrored 10 uA column sinks and a buffered 1.0 V bias line, and
every output settles within 3 us of enable. The readout powers the macro down between frames.

The line buffer is a two-stage follower with indirect compensation. Its input pair is a self-cascode
of nfet_01v8_lvt over nfet_01v8, and the compensation capacitor (cap_mim_m3_1) returns to the
low-impedance midpoint of the non-inverting half. This removes the right-half-plane zero of plain
Miller compensation and lets a 1.15 pF capacitor serve with and without the 20 pF line, so slew is
set by the stage currents and not by a large Miller capacitor.

```
        VDDD                                      VDDA
         |                                         |
 clk --> menbias_seq ---- stup_rel, buf_en ----> menbias_pdsw ---- clamps on pbias, ncore, nbias, vcas, vline
 en  -->  (clock gated by pd)                    (level shifters; on, arm, buf_on)
 pd  -->                  <------- ref_ok -------    | on, arm         ^ det
 count[5:0] --> ready                                v                 |
                                          menbias_ref (beta multiplier, detector, injector)
                                            | pbias                      | vref = I x Rline
                                            v                            v
                                      menbias_mirror               menbias_buffer --> vline
                                        iout[0..7]                  (20 pF, 4 x 50 ohm)
                                  (5 pF columns, 0.5 to 1.5 V)
```

## Blocks

| Block | Source | Function |
|---|---|---|
| Reference | `xschem/menbias_ref.sch` | beta multiplier on res_high_po (K = 8, core near weak inversion), detector giving `det`, injector armed by `arm`, PMOS copy into a 100 kohm res_high_po giving vref |
| Mirror bank | `xschem/menbias_mirror.sch` | low-voltage cascoded NMOS mirror, 1:1 into eight outputs, each output device its own instance |
| Buffer | `xschem/menbias_buffer.sch` | self-cascode pair with split, degenerated tail, pfet_01v8_lvt load and output device, Cc from vout to the non-inverting midpoint, standard-Vth switches off in power-down |
| Power-down switches | `xschem/menbias_pdsw.sch` | cross-coupled level shifters between VDDD and VDDA, clamps, `arm` = en and not pd and not stup_rel |
| Analog top | `spice/menbias.spice` | `menbias_analog` with the wire estimates between blocks, and `menbias` with the sequencer |
| Sequencer | `rtl/menbias_seq.sv` | synchronisers, clock gate on `pd`, `stup_rel` and `buf_en` after `ref_ok`, `ready` after `count` cycles |
| Sequencer in ngspice | `spice/menbias_seq_cosim.spice` | the sequencer in Icarus through d_cosim, its outputs through sky130_fd_sc_hd__buf_2 cells on VDDD |

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDDA, VSS | | supply | analog supply 1.62 to 1.98 V, ground |
| VDDD | | supply | digital supply of the sequencer, 1.62 to 1.98 V |
| pd | VDDD | in | power-down, high = off |
| en | VDDD | in | wake request |
| clk | VDDD | in | 10 MHz |
| count[5:0] | VDDD | in | cycles from buffer enable to `ready` (20 in the benches) |
| ready | VDDD | out | every output valid |
| iout0 to iout7 | VDDA | out | 10 uA sinks into columns held at 0.5 to 1.5 V |
| vline | VDDA | out | 1.0 V line at typical, 20 pF in four 50 ohm sections |

## Results

The figures below come from one whole `signoff run signoff/menbias.toml` on this tree, from the
schematic netlists (the buffer is not drawn yet). Each is the worst over tt, ss_cold and ff_hot and
both column voltages where the row names them. Rows of the specification that are not built yet
stand in `signoff/pending`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| wake (us) | at most 3 | 1.40 | tt, vcol 1.5 V |
| function: ready after every output settled (us of margin) | at least 0 | 0.99 | ss_cold |
| iq (uA) | at most 200 | 163 | tt |
| pm_loaded (deg) | at least 50 | 77.6 | ff_hot |
| pm_unloaded (deg) | at least 40 | 90.7 | ff_hot |
| step settling (us) | at most 1 | 0.43 | ss_cold |
| ring: closed-loop 10 mV step overshoot (%) | at most 20 | 8.98 | ss_cold, with the line |
| iout (uA) | 5 to 17 | 8.49 to 15.0 | ss_cold, ff_hot |
| iout_mismatch sigma (%) | at most 1.5 | 0.79 | tt, 30 samples |
| ipd (uA) | at most 0.5 | 0.057 | ff_hot, VDDD 1.62 V |
| startup (us) | at most 3 | 1.15 | ss_cold |
| line against vref (mV) | at most 2 | 0.78 | ff_hot |
| line voltage at tt (V) | 0.98 to 1.02 | 0.994 | tt |
| follower error, 0.8 to 1.25 V (mV) | at most 2 | 0.62 | tt |

The power-down current holds the sequencer in reset and counts its output buffers and the clock gate
cell at the clock pin as transistors. The flops themselves are co-simulated in Icarus and draw no
current until the routed sequencer joins the bench.

## Use

The tools are those of the machine image: xschem, ngspice 45, Icarus Verilog, Yosys, Python 3 with
NumPy and pytest, and `signoff`, the project's sign-off command (`signoff help`). The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

Run the wake bench at typical, which builds the netlists and the sequencer first:

    make wake

Run the tests, which build everything, print `signoff/pending`, run `signoff run` on every
configuration in `signoff/` and then the unit tests of the project's own measurements:

    make test

`signoff sim signoff/menbias.toml BENCH --corner CORNER` runs one bench at one corner while
designing. The design review of the plan is in `doc/design_review.rst`, and the design failures met
so far, with cause and fix, are in `doc/failures.rst`.
