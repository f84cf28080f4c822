supply: whole macro after ready, VDDA stepped across its range and back
.param vdd=1.8 vddd=1.8 vcol=1.0 edge=1u
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/menbias.spice
.include spice/loads.spice
.include build/menbias_seq.spice

* the sequencer's flops take the wrong state at clock edges under the default truncation
* tolerance at these time steps, so it is tightened in every bench with logic
.option trtol=1

* VDDA wakes at the end of the range nearest the corner's supply, steps to the other end at 4 us,
* holds 3 us and steps back
.param vfrom={vdd < 1.7 ? 1.62 : 1.98}
.param vto={vdd < 1.7 ? 1.98 : 1.62}
vdda vdda 0 pwl(0 {vfrom} 4u {vfrom} {4u + edge} {vto} {7u + edge} {vto} {7u + 2*edge} {vfrom})
vddd vddd 0 {vddd}

* pins, through 1 kohm with 1 ns edges
vclk clk_drive 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
rclk clk_drive clk 1k
ven en_drive 0 pwl(0 0 0.5u 0 0.501u {vddd})
ren en_drive en 1k
vpd pd_drive 0 0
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
save v(vdda) v(en) v(ready) v(xdut.ref_ok) v(xdut.buf_en) v(line4) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
tran 1n 12.1u 0 10n
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(vdda) v(en) v(ready) v(xdut.ref_ok) v(xdut.buf_en) v(line4) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
.endc
.end
