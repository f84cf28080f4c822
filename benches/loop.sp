buffer loop gain with and without the line
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}

* loaded follower
xref1 VDDA 0 VDDA VDDA pbias1 ncore1 vref1 det1 menbias_ref
xbuf1 VDDA 0 pbias1 VDDA 0 vref1 fb1 out_loaded menbias_buffer
vprobe1 fb1 out_loaded dc 0 ac 1
xline out_loaded line1d 0 line_load

* unloaded follower
xref2 VDDA 0 VDDA VDDA pbias2 ncore2 vref2 det2 menbias_ref
xbuf2 VDDA 0 pbias2 VDDA 0 vref2 fb2 out_unloaded menbias_buffer
vprobe2 fb2 out_unloaded dc 0 ac 1

.control
op
let vref_low = min(v(vref1), v(vref2))
let vref_high = max(v(vref1), v(vref2))
if (vref_low > 0.6) & (vref_high < 1.4)

  * pair, output device and first-stage node of the loaded buffer
  let gm_up = @m.xbuf1.xmup_p.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_low = @m.xbuf1.xmlow_p.msky130_fd_pr__nfet_01v8[gm]
  let gds_low = @m.xbuf1.xmlow_p.msky130_fd_pr__nfet_01v8[gds]
  let gm1 = 1e6*gm_up*(gds_low + gm_low)/(gds_low + gm_up)
  let gm_up_us = 1e6*gm_up
  let gm2 = 1e6*@m.xbuf1.xmout.msky130_fd_pr__pfet_01v8_lvt[gm]
  let c_out = @m.xbuf1.xmout.msky130_fd_pr__pfet_01v8_lvt[cgg]
  let c_load = @m.xbuf1.xmload_p.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xbuf1.xmload_p.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let c_pull = @m.xbuf1.xmpull_p.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xbuf1.xmpull_p.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let c_pair = @m.xbuf1.xmup_p.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xbuf1.xmup_p.msky130_fd_pr__nfet_01v8_lvt[capbd]
  let c_clamp = @m.xbuf1.xmclamp_first.msky130_fd_pr__pfet_01v8[cdd] + @m.xbuf1.xmclamp_first.msky130_fd_pr__pfet_01v8[capbd]
  let c1 = 1e15*(c_out + c_load + c_pull + c_pair + c_clamp + @c.xbuf1.cw1[capacitance])
  echo "gm1_us = $&gm1"
  echo "gm_up_us = $&gm_up_us"
  echo "gm2_us = $&gm2"
  echo "c1_ff = $&c1"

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
