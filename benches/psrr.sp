psrr: supply rejection of the line and of each output current, AC on VDDA through the reference, the bank and the buffer
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 dc {vdd} ac 1
xref VDDA 0 VDDA VDDA pbias ncore vref det pcas menbias_ref
xmirror VDDA 0 pbias nbias vcas iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 pcas menbias_mirror
xbuf VDDA 0 pbias 0 VDDA 0 vref vout vout menbias_buffer
xline vout line 0 line_load

* columns at 1.0 V through 1 kohm
xcol0 iout0 col0 0 column_load
vcol0 col0 0 1.0
xcol1 iout1 col1 0 column_load
vcol1 col1 0 1.0
xcol2 iout2 col2 0 column_load
vcol2 col2 0 1.0
xcol3 iout3 col3 0 column_load
vcol3 col3 0 1.0
xcol4 iout4 col4 0 column_load
vcol4 col4 0 1.0
xcol5 iout5 col5 0 column_load
vcol5 col5 0 1.0
xcol6 iout6 col6 0 column_load
vcol6 col6 0 1.0
xcol7 iout7 col7 0 column_load
vcol7 col7 0 1.0

.control
op
if (v(vref) > 0.6) & (v(vref) < 1.4)
  let steady0 = i(vcol0)
  let steady1 = i(vcol1)
  let steady2 = i(vcol2)
  let steady3 = i(vcol3)
  let steady4 = i(vcol4)
  let steady5 = i(vcol5)
  let steady6 = i(vcol6)
  let steady7 = i(vcol7)
  ac dec 20 10 100meg
  let line_re = real(v(line))
  let line_im = imag(v(line))
  let flat = 0*real(frequency)
  let iout0_re = real(i(vcol0))
  let iout0_im = imag(i(vcol0))
  let iout0_dc = op1.steady0 + flat
  let iout1_re = real(i(vcol1))
  let iout1_im = imag(i(vcol1))
  let iout1_dc = op1.steady1 + flat
  let iout2_re = real(i(vcol2))
  let iout2_im = imag(i(vcol2))
  let iout2_dc = op1.steady2 + flat
  let iout3_re = real(i(vcol3))
  let iout3_im = imag(i(vcol3))
  let iout3_dc = op1.steady3 + flat
  let iout4_re = real(i(vcol4))
  let iout4_im = imag(i(vcol4))
  let iout4_dc = op1.steady4 + flat
  let iout5_re = real(i(vcol5))
  let iout5_im = imag(i(vcol5))
  let iout5_dc = op1.steady5 + flat
  let iout6_re = real(i(vcol6))
  let iout6_im = imag(i(vcol6))
  let iout6_dc = op1.steady6 + flat
  let iout7_re = real(i(vcol7))
  let iout7_im = imag(i(vcol7))
  let iout7_dc = op1.steady7 + flat
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.dat line_re line_im iout0_re iout0_im iout0_dc iout1_re iout1_im iout1_dc iout2_re iout2_im
  + iout2_dc iout3_re iout3_im iout3_dc iout4_re iout4_im iout4_dc iout5_re iout5_im iout5_dc iout6_re
  + iout6_im iout6_dc iout7_re iout7_im iout7_dc
end
.endc
.end
