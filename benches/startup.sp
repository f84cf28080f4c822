startup: reference start-up from a slow and a 1 us VDDA ramp with en high, with the clock late, after a 50 ns re-enable and after en low for 1.5 us
.param vdd=1.8 vddd=1.8 vcol=1.5 ramp=20u part=1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/menbias.spice
.include spice/loads.spice
.include build/menbias_seq.spice

* the sequencer's flops take the wrong state at clock edges under the default truncation
* tolerance at these time steps, so it is tightened in every bench with logic
.option trtol=1

* KLU gives the same waveforms as the default solver here, in two thirds of the time
.option klu

* Each microsecond with the clock running costs some 30 s of ngspice at ff_hot, so the cases run
* in four parts, side by side, and the clock is held where the sequencer has nothing to act on.
* Each part's pattern is a source scaled by 1 in its own part and by 0 in the others, in series
* with the others'.
.param first={part == 1 ? 1 : 0} second={part == 2 ? 1 : 0} third={part == 3 ? 1 : 0}
+ fourth={part == 4 ? 1 : 0}

* part 1: VDDA ramps from 0 V over `ramp` with en high, and the clock is held until VDDA reaches
* 1.4 V, below the monitor's trip. make startup-slow runs this part with the 100 us ramp.
* part 2: VDDA ramps in 1 us at 1 us with en high and the clock running
* part 3: as part 2 with the clock held until 5 us, 3 us after the ramp, then en low for 50 ns
* at 7.5 us
* part 4: as part 3, then en low for 1.5 us at 5 us, with the clock starting as en rises
vdda_fast supply 0 pwl(0 0 1u 0 2u {vdd*(1 - first)})
vdda_slow vdda supply pwl(0 0 {ramp} {vdd*first})
vddd vddd 0 {vddd}

ven3 en_third 0 pwl(0 {vddd} 7.5u {vddd} 7.501u {vddd*(1 - third)} 7.55u {vddd*(1 - third)}
+ 7.551u {vddd})
ven4 en_drive en_third pwl(0 0 5u 0 5.001u {-vddd*fourth} 6.5u {-vddd*fourth} 6.501u 0)
ren en_drive en 1k

* clock edges at 20.5 ns past each 100 ns once it runs, low and driven while held
.param clock_start={part == 1 ? 1.4/vdd*ramp + 20n : part == 3 ? 5.02u : part == 4 ? 6.42u : 20n}
vclk clk_drive 0 pulse(0 {vddd} {clock_start} 1n 1n 49n 100n)
rclk clk_drive clk 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

* The flops come up from the operating point in any state. released is set at time zero, the
* state that held the injector off before arm followed det, and the first clock edge clears it.
.ic v(xdut.xseq.xreleased__dff_pp0_.a_1283_21#)=0

.csparam stop={part == 1 ? ramp + 1.5u : part == 2 ? 6u : part == 3 ? 11u : 10.5u}

* count = 16, the datasheet count
rcount0 count0 0 1k
rcount1 count1 0 1k
rcount2 count2 0 1k
rcount3 count3 0 1k
rcount4 count4 vddd 1k
rcount5 count5 0 1k

xdut vdda vddd 0 clk pd en count0 count1 count2 count3 count4 count5 ready iout0 iout1 iout2 iout3
+ iout4 iout5 iout6 iout7 vline menbias
cready ready 0 10f

* line, four sections
xline vline line4 0 line_load

* columns at vcol
xcol0 iout0 col0 0 column_load
vcol0 col0 0 {vcol}
xcol1 iout1 col1 0 column_load
vcol1 col1 0 {vcol}
xcol2 iout2 col2 0 column_load
vcol2 col2 0 {vcol}
xcol3 iout3 col3 0 column_load
vcol3 col3 0 {vcol}
xcol4 iout4 col4 0 column_load
vcol4 col4 0 {vcol}
xcol5 iout5 col5 0 column_load
vcol5 col5 0 {vcol}
xcol6 iout6 col6 0 column_load
vcol6 col6 0 {vcol}
xcol7 iout7 col7 0 column_load
vcol7 col7 0 {vcol}

.control
save v(vdda) v(en) v(clk) v(ready) v(xdut.xanalog.vref) v(xdut.xanalog.arm) v(xdut.xanalog.det) v(xdut.ref_ok) v(xdut.stup_rel) v(xdut.buf_en) v(xdut.xanalog.xref.core_okb) v(xdut.xanalog.xref.ninj)
tran 5n $&stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdda) v(en) v(clk) v(ready) v(xdut.xanalog.vref) v(xdut.xanalog.arm) v(xdut.xanalog.det) v(xdut.ref_ok) v(xdut.stup_rel) v(xdut.buf_en) v(xdut.xanalog.xref.core_okb) v(xdut.xanalog.xref.ninj)
.endc
.end
