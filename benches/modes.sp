modes: whole macro through en glitches after ready, pd during a wake, VDDA dips and a VDDA sag after ready
.param vdd=1.8 vddd=1.8 vcol=1.5 part=1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/menbias.spice
.include spice/loads.spice
.include build/menbias_seq.spice

* the sequencer's flops take the wrong state at clock edges under the default truncation
* tolerance at these time steps, so it is tightened in every bench with logic
.option trtol=1

vddd vddd 0 {vddd}

* clock edges at 20.5 ns past each 100 ns
vclk clk_drive 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
rclk clk_drive clk 1k

* The mode changes run in three parts, so that they can run side by side. Each part's pattern is a
* source scaled by 1 in its own part and by 0 in the others, in series with the others'.
.param first={part == 1 ? 1 : 0} second={part == 2 ? 1 : 0} third={part == 3 ? 1 : 0}

* part 1: en low for 20 ns and 90 ns between clock edges, 50 ns and 150 ns across one, then for
* 1 us, and pd high for 200 ns 0.8 us into the wake that follows
ven1 en_first 0 pwl(0 0 0.2u 0 0.201u {vddd*first}
+ 3.53u {vddd*first} 3.531u 0 3.55u 0 3.551u {vddd*first}
+ 7.0u {vddd*first} 7.001u 0 7.05u 0 7.051u {vddd*first}
+ 10.525u {vddd*first} 10.526u 0 10.615u 0 10.616u {vddd*first}
+ 14.05u {vddd*first} 14.051u 0 14.2u 0 14.201u {vddd*first}
+ 17.5u {vddd*first} 17.501u 0 18.5u 0 18.501u {vddd*first})
vpd1 pd_first 0 pwl(0 0 19.3u 0 19.301u {vddd*first} 19.5u {vddd*first} 19.501u 0)

* part 2: en low for 1 us, pd high for 2 us 0.8 us into the wake that follows, then VDDA to 0 V,
* 1.0 V and 1.4 V for 1 us with 100 ns edges
ven2 en_second en_first pwl(0 0 0.2u 0 0.201u {vddd*second}
+ 3.5u {vddd*second} 3.501u 0 4.5u 0 4.501u {vddd*second})
vpd2 pd_drive pd_first pwl(0 0 5.3u 0 5.301u {vddd*second} 7.3u {vddd*second} 7.301u 0)
vdda supply 0 {vdd}
vdip supply_dipped supply pwl(0 0 10.6u 0 10.7u {-vdd*second} 11.7u {-vdd*second} 11.8u 0
+ 15.3u 0 15.4u {(1.0-vdd)*second} 16.4u {(1.0-vdd)*second} 16.5u 0
+ 20u 0 20.1u {(1.4-vdd)*second} 21.1u {(1.4-vdd)*second} 21.2u 0)

* part 3: VDDA sags from the corner's supply to 1.62 V in 100 ns for 1 us, inside the range, then
* dips to 1.3 V for 40 ns with 10 ns edges between two clock edges. sag marks the sag's slot for
* the measurement, since the sag has no depth where the corner's supply is 1.62 V.
ven3 en_drive en_second pwl(0 0 0.2u 0 0.201u {vddd*third})
vsag vdda supply_dipped pwl(0 0 4u 0 4.1u {(1.62-vdd)*third} 5.1u {(1.62-vdd)*third} 5.2u 0
+ 8.025u 0 8.035u {(1.3-vdd)*third} 8.075u {(1.3-vdd)*third} 8.085u 0)
vsag_mark sag 0 pwl(0 0 4u 0 4.001u {third} 7.9u {third} 7.901u 0)
.csparam stop={part == 3 ? 12u : 24.5u}

ren en_drive en 1k
rpd pd_drive pd 1k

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

* columns, 5 pF each, held through 1 kohm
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
save v(en) v(pd) v(vdda) v(sag) v(ready) v(xdut.ref_ok) v(xdut.buf_en) v(line4) v(xdut.xanalog.vref) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
tran 2n $&stop 0 10n
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(en) v(pd) v(vdda) v(sag) v(ready) v(xdut.ref_ok) v(xdut.buf_en) v(line4) v(xdut.xanalog.vref) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
.endc
.end
