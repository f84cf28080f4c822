floor: whole analog macro with the buffer on, VDDA ramped slowly from the corner's supply to below the outputs' floor
.param vdd=1.8 vddd=1.8 vcol=1.0 vlow=1.2
.include spice/menbias.spice
.include spice/loads.spice

* wake at the corner's supply, release start-up and the buffer at 2 us, ramp from 6 us for 40 us
vdda vdda 0 pwl(0 {vdd} 6u {vdd} 46u {vlow})
vddd vddd 0 {vddd}

* pins through 1 kohm, en high throughout
ven en_drive 0 {vddd}
ren en_drive en 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vstup stup_drive 0 pwl(0 0 2u 0 2.001u {vddd})
rstup stup_drive stup_rel 1k
vbufen bufen_drive 0 pwl(0 0 2u 0 2.001u {vddd})
rbufen bufen_drive buf_en 1k

xanalog vdda vddd 0 pd en stup_rel buf_en ref_ok iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ vline menbias_analog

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
save v(vdda) v(ref_ok) v(line4) v(xanalog.vref) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
tran 20n 46u 4u 100n
set wr_singlescale
set wr_vecnames
wrdata floor.dat v(vdda) v(ref_ok) v(line4) v(xanalog.vref) i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7)
.endc
.end
