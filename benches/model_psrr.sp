model_psrr: analog macro released and enabled, AC on VDDA to vref, the far end of the line and the outputs
.param vdd=1.8 vddd=1.8 vcol=1.0
* the model bench runs this deck at each end and at the middle of the supply range
.param supply={vdd}
.include spice/menbias.spice
.include spice/loads.spice

vdda vdda 0 dc {supply} ac 1
vddd vddd 0 {vddd}

* pins as the sequencer holds them after ready, through 1 kohm
ven en_drive 0 {vddd}
ren en_drive en 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vrelease release_drive 0 {vddd}
rstup release_drive stup_rel 1k
rbufen release_drive buf_en 1k

xanalog vdda vddd 0 pd en stup_rel buf_en ref_ok iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 vline
+ menbias_analog
cw_ref_ok ref_ok 0 10f
cw_stup_rel stup_rel 0 10f
cw_buf_en buf_en 0 10f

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
op
print v(vdda) v(xanalog.vref) v(line4) v(ref_ok)
let steady = i(vcol0) + i(vcol1) + i(vcol2) + i(vcol3) + i(vcol4) + i(vcol5) + i(vcol6) + i(vcol7)
let vref_dc = v(xanalog.vref)
let line_dc = v(line4)
ac dec 20 10 100meg
let flat = 0*real(frequency)
let vref_re = real(v(xanalog.vref))
let vref_im = imag(v(xanalog.vref))
let line_re = real(v(line4))
let line_im = imag(v(line4))
let iout = i(vcol0) + i(vcol1) + i(vcol2) + i(vcol3) + i(vcol4) + i(vcol5) + i(vcol6) + i(vcol7)
let iout_re = real(iout)
let iout_im = imag(iout)
let iout_dc = op1.steady + flat
let vref_dc_v = op1.vref_dc + flat
let line_dc_v = op1.line_dc + flat
set wr_singlescale
set wr_vecnames
wrdata model_psrr.dat vref_re vref_im line_re line_im iout_re iout_im iout_dc vref_dc_v line_dc_v
.endc
.end
