buffer input step on the line
.param vdd=1.8

vdda VDDA 0 {vdd}
xref VDDA 0 VDDA VDDA pbias ncore vref det menbias_ref

* the source resistor matches the impedance of the vref node
vsrc src 0 pwl(0 0.9 0.2u 0.9 0.205u 1.1 1.6u 1.1 1.605u 0.9)
xrsrc src vinp 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1
xbuf VDDA 0 pbias VDDA 0 vinp vout vout menbias_buffer

r1 vout line1 50
c1 line1 0 5p
r2 line1 line2 50
c2 line2 0 5p
r3 line2 line3 50
c3 line3 0 5p
r4 line3 line 50
c4 line 0 5p

.control
tran 0.5n 3u 0 0.5n
meas tran vref_end find v(vref) at=3u
if (vref_end > 0.6) & (vref_end < 1.4)
  meas tran high avg v(line) from=1.5u to=1.6u
  meas tran high_spread pp v(line) from=1.5u to=1.6u
  meas tran low avg v(line) from=2.9u to=3u
  meas tran low_spread pp v(line) from=2.9u to=3u
  let error_rise = abs(v(line) - high)
  let error_fall = abs(v(line) - low)
  meas tran t_rise when error_rise=1m fall=last from=0.2u to=1.6u
  meas tran t_fall when error_fall=1m fall=last from=1.6u to=3u

  * a line still moving at the end of a window has no settling time
  if (high_spread < 0.5m) & (high > 1.09) & (high < 1.11) & (length(t_rise) > 0)
    let settle_rise = (t_rise - 0.2u)*1e6
    echo "settle_us = $&settle_rise"
  end
  if (low_spread < 0.5m) & (low > 0.89) & (low < 0.91) & (length(t_fall) > 0)
    let settle_fall = (t_fall - 1.6u)*1e6
    echo "settle_us = $&settle_fall"
  end
end
.endc
.end
