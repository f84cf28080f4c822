buffer loop gain with and without the line
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}

* loaded follower
xref1 VDDA 0 VDDA VDDA pbias1 ncore1 vref1 det1 pcas1 menbias_ref
xbuf1 VDDA 0 pbias1 0 VDDA 0 vref1 fb1 out_loaded menbias_buffer
vprobe1 fb1 out_loaded dc 0 ac 1
xline out_loaded line1d 0 line_load

* unloaded follower
xref2 VDDA 0 VDDA VDDA pbias2 ncore2 vref2 det2 pcas2 menbias_ref
xbuf2 VDDA 0 pbias2 0 VDDA 0 vref2 fb2 out_unloaded menbias_buffer
vprobe2 fb2 out_unloaded dc 0 ac 1

.control
op
let vref_low = min(v(vref1), v(vref2))
let vref_high = max(v(vref1), v(vref2))
if (vref_low > 0.6) & (vref_high < 1.4)

  * loop gain T = -v(out)/v(fb), positive at dc for negative feedback
  ac dec 50 1 1g
  let t_loaded = -v(out_loaded)/v(fb1)
  let t_unloaded = -v(out_unloaded)/v(fb2)
  let t_loaded_re = real(t_loaded)
  let t_loaded_im = imag(t_loaded)
  let t_unloaded_re = real(t_unloaded)
  let t_unloaded_im = imag(t_unloaded)
  set wr_singlescale
  set wr_vecnames
  wrdata loop_ac.dat t_loaded_re t_loaded_im t_unloaded_re t_unloaded_im
end
.endc
.end
