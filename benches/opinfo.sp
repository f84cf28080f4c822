operating points: buffer pair, output device and first-stage node, and the line devices of the reference, on the schematic only
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}
xref1 VDDA 0 VDDA VDDA pbias1 ncore1 vref1 det1 pcas1 menbias_ref
xbuf1 VDDA 0 pbias1 0 VDDA 0 vref1 out_loaded out_loaded menbias_buffer
xline out_loaded line1d 0 line_load

* off in the first operating point; in the second it lifts vref by 62 mV, three sigma of its mismatch
* at ff_hot (30 samples), so that the line devices show their margins for a high vref sample. The cascode
* holds the output device's drain, so the lift comes off the cascode's Vsd.
ivref_high 0 vref1 0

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

  let vsd_out = v(VDDA) - v(xref1.pl1)
  let vsd_cas = v(xref1.pl1) - v(vref1)
  let out_mv = 1e3*(vsd_out - @m.xref1.xmlo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let cas_mv = 1e3*(vsd_cas - @m.xref1.xmloc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "line_out_margin_mv = $&out_mv"
  echo "line_cascode_margin_mv = $&cas_mv"

  let line_current = @m.xref1.xmloc.msky130_fd_pr__pfet_01v8_lvt[id]
  let lift = 0.062*line_current/v(vref1)
  let vref_nominal = v(vref1)
  alter ivref_high dc = lift
  op
  let vref_lift_mv = 1e3*(v(vref1) - op1.vref_nominal)
  let vsd_out = v(VDDA) - v(xref1.pl1)
  let vsd_cas = v(xref1.pl1) - v(vref1)
  let out_mv = 1e3*(vsd_out - @m.xref1.xmlo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let cas_mv = 1e3*(vsd_cas - @m.xref1.xmloc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "vref_lift_mv = $&vref_lift_mv"
  echo "line_out_margin_3sigma_mv = $&out_mv"
  echo "line_cascode_margin_3sigma_mv = $&cas_mv"

end
.endc
.end
