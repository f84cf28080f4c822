bank: reference, mirror bank and power-down switches, columns held at vcol
.param vdd=1.8 vddd=1.8 vcol=1.5
.include spice/loads.spice

* supplies and controls
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_drive 0 pwl 0 0 0.2u 0 0.201u {vddd}
ren en_drive en 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vstup stup_drive 0 0
rstup stup_drive stup_rel 1k
vbufen bufen_drive 0 0
rbufen bufen_drive buf_en 1k

* blocks
xref vdda 0 on arm pbias ncore vref det pcas menbias_ref
xmirror vdda 0 pbias nbias vcas iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 pcas menbias_mirror
xswitch vdda vddd 0 pd en stup_rel buf_en det ref_ok on arm buf_on buf_on_b pbias ncore nbias vcas
+ vline on_b menbias_pdsw
cline vline 0 20p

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
save i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7) v(vref) v(en) v(ref_ok) i(vdda)
tran 2n 4u
meas tran vref_v avg v(vref) from=3.5u to=4u
set wr_singlescale
set wr_vecnames
wrdata bank.dat i(vcol0) i(vcol1) i(vcol2) i(vcol3) i(vcol4) i(vcol5) i(vcol6) i(vcol7) v(vref) v(en)
+ v(ref_ok) i(vdda)
.endc
.end
