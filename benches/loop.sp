buffer loop gain with and without the line, and closed-loop 10 mV step
.param vdd=1.8

vdda VDDA 0 {vdd}

* loaded follower
xref1 VDDA 0 VDDA VDDA pbias1 ncore1 vref1 det1 menbias_ref
vstep1 vin1 vref1 dc 0 ac 0 pwl(0 0 1u 0 1.001u 10m)
xbuf1 VDDA 0 pbias1 VDDA 0 vin1 fb1 out1 menbias_buffer
vprobe1 fb1 out1 dc 0 ac 1
rline1a out1 line1a 50
cline1a line1a 0 5p
rline1b line1a line1b 50
cline1b line1b 0 5p
rline1c line1b line1c 50
cline1c line1c 0 5p
rline1d line1c line1d 50
cline1d line1d 0 5p

* unloaded follower
xref2 VDDA 0 VDDA VDDA pbias2 ncore2 vref2 det2 menbias_ref
vstep2 vin2 vref2 dc 0 ac 0 pwl(0 0 1u 0 1.001u 10m)
xbuf2 VDDA 0 pbias2 VDDA 0 vin2 fb2 out2 menbias_buffer
vprobe2 fb2 out2 dc 0 ac 1

.control
op
let vref_low = min(v(vref1), v(vref2))
let vref_high = max(v(vref1), v(vref2))
if (vref_low > 0.6) & (vref_high < 1.4)

  * pair, output device and first-stage node of the loaded buffer
  let gm_up = @m.xbuf1.xmup_p.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_low = @m.xbuf1.xmlow_p.msky130_fd_pr__nfet_01v8[gm]
  let gds_low = @m.xbuf1.xmlow_p.msky130_fd_pr__nfet_01v8[gds]
  let gm_half = gm_up*(gds_low + gm_low)/(gds_low + gm_up)
  let r_degen = @r.xbuf1.xrdegen.x0.rhead[resistance] + @r.xbuf1.xrdegen.x0.rbody[resistance]
  let gm1 = 1e6*gm_half/(1 + gm_half*r_degen/2)
  let gm2 = 1e6*@m.xbuf1.xmout.msky130_fd_pr__pfet_01v8_lvt[gm]
  let c_out = @m.xbuf1.xmout.msky130_fd_pr__pfet_01v8_lvt[cgg]
  let c_load = @m.xbuf1.xmload_p.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xbuf1.xmload_p.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let c_pair = @m.xbuf1.xmup_p.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xbuf1.xmup_p.msky130_fd_pr__nfet_01v8_lvt[capbd]
  let c_clamp = @m.xbuf1.xmclamp_first.msky130_fd_pr__pfet_01v8[cdd] + @m.xbuf1.xmclamp_first.msky130_fd_pr__pfet_01v8[capbd]
  let c1 = 1e15*(c_out + c_load + c_pair + c_clamp + @c.xbuf1.cw1[capacitance])
  echo "gm1_us = $&gm1"
  echo "gm2_us = $&gm2"
  echo "c1_ff = $&c1"

  * loop gain T = -v(out)/v(fb), positive at dc for negative feedback
  ac dec 50 1 1g
  let t_loaded = -v(out1)/v(fb1)
  let t_unloaded = -v(out2)/v(fb2)
  let db_loaded = db(t_loaded)
  let db_unloaded = db(t_unloaded)
  let ph_loaded = 180/pi*cph(t_loaded)
  let ph_unloaded = 180/pi*cph(t_unloaded)
  let lf_gain = real(t_loaded[0])
  let sign = lf_gain/abs(lf_gain)
  let dc_gain = db_loaded[0]
  echo "loop_sign = $&sign"
  echo "dc_loop_gain_db = $&dc_gain"
  meas ac ph_lf find ph_loaded at=10
  if length(ph_lf) > 0
    echo "phase_lf_deg = $&ph_lf"
  end

  * a phase that rises instead of falling counts against the margin
  meas ac f_loaded when db_loaded=0 fall=1
  meas ac f_unloaded when db_unloaded=0 fall=1
  if length(f_loaded) > 0
    meas ac ph_c_loaded find ph_loaded at=f_loaded
    let pm_loaded = 180 - abs(ph_c_loaded)
    let ugf_loaded = f_loaded/1e6
    echo "pm_loaded_deg = $&pm_loaded"
    echo "ugf_loaded_mhz = $&ugf_loaded"
  end
  if length(f_unloaded) > 0
    meas ac ph_c_unloaded find ph_unloaded at=f_unloaded
    let pm_unloaded = 180 - abs(ph_c_unloaded)
    let ugf_unloaded = f_unloaded/1e6
    echo "pm_unloaded_deg = $&pm_unloaded"
    echo "ugf_unloaded_mhz = $&ugf_unloaded"
  end

  * closed-loop step, both probes at 0 V
  tran 0.1n 2u 0 0.1n
  meas tran base_loaded avg v(out1) from=0.8u to=1u
  meas tran peak_loaded max v(out1) from=1u to=2u
  meas tran final_loaded avg v(out1) from=1.8u to=2u
  meas tran spread_loaded pp v(out1) from=1.6u to=2u
  meas tran base_unloaded avg v(out2) from=0.8u to=1u
  meas tran peak_unloaded max v(out2) from=1u to=2u
  meas tran final_unloaded avg v(out2) from=1.8u to=2u
  meas tran spread_unloaded pp v(out2) from=1.6u to=2u

  * print only a step that settled to within 5% of its size
  let step_loaded = final_loaded - base_loaded
  let step_unloaded = final_unloaded - base_unloaded
  if (step_loaded > 9m) & (step_loaded < 11m) & (spread_loaded < 0.5m)
    let os_loaded = 100*(peak_loaded - final_loaded)/step_loaded
    echo "overshoot_loaded_pct = $&os_loaded"
  end
  if (step_unloaded > 9m) & (step_unloaded < 11m) & (spread_unloaded < 0.5m)
    let os_unloaded = 100*(peak_unloaded - final_unloaded)/step_unloaded
    echo "overshoot_unloaded_pct = $&os_unloaded"
  end
end
.endc
.end
