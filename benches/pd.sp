pd: whole macro in power-down, clock running, supply current of VDDA and VDDD
.param vdd=1.98 vddd=1.98 vcol=1.5
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/menbias.spice
.include spice/menbias_seq_cosim.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* pd high throughout, en low then high, clock running
vclk clk_drive 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
rclk clk_drive clk 1k
vpd pd_drive 0 {vddd}
rpd pd_drive pd 1k
ven en_drive 0 pwl(0 0 4u 0 4.001u {vddd})
ren en_drive en 1k

* count = 20
rcount0 count0 0 1k
rcount1 count1 0 1k
rcount2 count2 vddd 1k
rcount3 count3 0 1k
rcount4 count4 vddd 1k
rcount5 count5 0 1k

xdut vdda vddd 0 clk pd en count0 count1 count2 count3 count4 count5 ready iout0 iout1 iout2 iout3
+ iout4 iout5 iout6 iout7 vline menbias
cready ready 0 10f

* the clock gate at the pin, as the sequencer's clk and not pd maps to one and2b cell; the flops
* behind it are co-simulated and draw nothing, so their share of the current is not in this figure
xclock_gate pd clk 0 0 vddd vddd gated_clk sky130_fd_sc_hd__and2b_1
cgated_clk gated_clk 0 20f

* line, four sections
rline1 vline line1 50
cline1 line1 0 5p
rline2 line1 line2 50
cline2 line2 0 5p
rline3 line2 line3 50
cline3 line3 0 5p
rline4 line3 line4 50
cline4 line4 0 5p

* columns at vcol
ccol0 iout0 0 5p
rcol0 iout0 col0 1k
vcol0 col0 0 {vcol}
ccol1 iout1 0 5p
rcol1 iout1 col1 1k
vcol1 col1 0 {vcol}
ccol2 iout2 0 5p
rcol2 iout2 col2 1k
vcol2 col2 0 {vcol}
ccol3 iout3 0 5p
rcol3 iout3 col3 1k
vcol3 col3 0 {vcol}
ccol4 iout4 0 5p
rcol4 iout4 col4 1k
vcol4 col4 0 {vcol}
ccol5 iout5 0 5p
rcol5 iout5 col5 1k
vcol5 col5 0 {vcol}
ccol6 iout6 0 5p
rcol6 iout6 col6 1k
vcol6 col6 0 {vcol}
ccol7 iout7 0 5p
rcol7 iout7 col7 1k
vcol7 col7 0 {vcol}

.control
save v(en) i(vdda) i(vddd)
tran 1n 8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata pd.dat v(en) i(vdda) i(vddd)
.endc
.end
