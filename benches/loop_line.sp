buffer loop gain on a line of cline in four 50 ohm sections
.param vdd=1.8 cline=20p

vdda VDDA 0 {vdd}
xref VDDA 0 VDDA VDDA pbias ncore vref det pcas menbias_ref
xbuf VDDA 0 pbias 0 VDDA 0 vref fb out menbias_buffer
vprobe fb out dc 0 ac 1

* line, as line_load with its capacitance as a parameter
r1 out node1 50
c1 node1 0 {cline/4}
r2 node1 node2 50
c2 node2 0 {cline/4}
r3 node2 node3 50
c3 node3 0 {cline/4}
r4 node3 far 50
c4 far 0 {cline/4}

.control
op
if (v(vref) > 0.6) & (v(vref) < 1.4)

  * loop gain T = -v(out)/v(fb), positive at dc for negative feedback
  ac dec 50 1 1g
  let t_re = real(-v(out)/v(fb))
  let t_im = imag(-v(out)/v(fb))
  set wr_singlescale
  set wr_vecnames
  wrdata loop_line.dat t_re t_im
end
.endc
.end
