startup: reference start-up from a 1 us VDDA ramp and a slow one with en high, from en with VDDA up, and a 50 ns re-enable
.param vdd=1.8 vddd=1.8 vcol=1.5 ramp=20u
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/menbias.spice
.include spice/loads.spice
.include build/menbias_seq.spice

* the sequencer's flops take the wrong state at clock edges under the default truncation
* tolerance at these time steps, so it is tightened in every bench with logic
.option trtol=1

* VDDD up throughout, VDDA ramps in 1 us, drops, ramps again over `ramp`
* CI runs the 20 us ramp, since each us with the clock running costs about 15 s of ngspice at
* ff_hot; make startup-slow runs the 100 us ramp
vdda vdda 0 pwl(0 0 1u 0 2u {vdd} 6u {vdd} 6.1u 0 7u 0 {7e-6 + ramp} {vdd})
vddd vddd 0 {vddd}

* en high from the start, low for 1.5 us, then low for 50 ns
vclk clk_drive 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
rclk clk_drive clk 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
ven en_drive 0 pwl(0 {vddd} {1.1e-5 + ramp} {vddd} {1.1001e-5 + ramp} 0 {1.25e-5 + ramp} 0
+ {1.2501e-5 + ramp} {vddd} {1.65e-5 + ramp} {vddd} {1.6501e-5 + ramp} 0 {1.655e-5 + ramp} 0
+ {1.6551e-5 + ramp} {vddd})
ren en_drive en 1k

* stop time as a node, so that the control block can read it
vstop stop 0 {2.05e-5 + ramp}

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
save v(vdda) v(en) v(ready) v(xdut.xanalog.vref) v(stop)
op
let stop_time = v(stop)
tran 5n $&stop_time 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdda) v(en) v(ready) v(xdut.xanalog.vref)
.endc
.end
