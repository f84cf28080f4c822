buffer operating point: pair, output device and first-stage node, on the schematic only
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}
xref1 VDDA 0 VDDA VDDA pbias1 ncore1 vref1 det1 menbias_ref
xbuf1 VDDA 0 pbias1 0 VDDA 0 vref1 out_loaded out_loaded menbias_buffer
xline out_loaded line1d 0 line_load

* device names exist only in the schematic netlist, so this bench has no row
.control
op
if (v(vref1) > 0.6) & (v(vref1) < 1.4)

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
  let c1 = 1e15*(c_out + c_load + c_pull + c_pair + c_clamp)
  echo "gm1_us = $&gm1"
  echo "gm_up_us = $&gm_up_us"
  echo "gm2_us = $&gm2"
  echo "c1_ff = $&c1"

end
.endc
.end
