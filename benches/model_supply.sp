model_supply: analog macro without the sequencer, released through 1 kohm, then VDDA stepped across its range and back
.param vdd=1.8 vddd=1.8 vcol=1.0 edge=1u
.include spice/menbias.spice
.include spice/loads.spice

* the same supply step as the supply bench, with 1 us edges
.param vfrom={vdd < 1.7 ? 1.62 : 1.98}
.param vto={vdd < 1.7 ? 1.98 : 1.62}
vdda vdda 0 pwl(0 {vfrom} 4u {vfrom} {4u + edge} {vto} {7u + edge} {vto} {7u + 2*edge} {vfrom})
vddd vddd 0 {vddd}

* en at 0.5 us; start-up released and the buffer enabled at 1.5 us, after ref_ok at every corner,
* and both then held as the sequencer holds them after ready
ven en_drive 0 pwl(0 0 0.5u 0 0.501u {vddd})
ren en_drive en 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vrelease release_drive 0 pwl(0 0 1.5u 0 1.501u {vddd})
rstup release_drive stup_rel 1k
rbufen release_drive buf_en 1k

xanalog vdda vddd 0 pd en stup_rel buf_en ref_ok iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vline
+ menbias_analog

* wire estimates to the sequencer, as in the macro
cw_ref_ok ref_ok 0 10f
cw_stup_rel stup_rel 0 10f
cw_buf_en buf_en 0 10f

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
save v(vdda) v(en) v(ref_ok) v(buf_en) v(line4) v(xanalog.vref) v(xanalog.pbias) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
tran 1n 12.1u 0 10n
set wr_singlescale
set wr_vecnames
wrdata model_supply.dat v(vdda) v(en) v(ref_ok) v(buf_en) v(line4) v(xanalog.vref) v(xanalog.pbias) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
.endc
.end
