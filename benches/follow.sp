buffer follower dc sweeps on the line, around vref and over 0.8 to 1.25 V
.param vdd=1.8 span=0.075
.include spice/loads.spice

vdda VDDA 0 {vdd}
xref VDDA 0 VDDA VDDA pbias ncore vref det pcas menbias_ref

vsrc src 0 1.0
xrsrc src vinp 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1
xbuf VDDA 0 pbias 0 VDDA 0 vinp vout vout menbias_buffer

xline vout line 0 line_load

* span as a node, so that the control block can read it
vspan span 0 {span}

.control
op
let low = v(vref) - v(span)
let high = v(vref) + v(span)
dc vsrc $&low $&high 2.5m
set wr_singlescale
set wr_vecnames
wrdata follow.dat v(src) v(line) v(vref)
dc vsrc 0.8 1.25 5m
wrdata follow_wide.dat v(src) v(line) v(vref)
.endc
.end
