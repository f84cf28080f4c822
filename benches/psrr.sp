supply rejection of the buffered line, AC on VDDA
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 dc {vdd} ac 1
xref VDDA 0 VDDA VDDA pbias ncore vref det menbias_ref
xbuf VDDA 0 pbias 0 VDDA 0 vref vout vout menbias_buffer
xline vout line 0 line_load

.control
op
if (v(vref) > 0.6) & (v(vref) < 1.4)
  ac dec 20 10 100meg
  let line_re = real(v(line))
  let line_im = imag(v(line))
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.dat line_re line_im
end
.endc
.end
