buffer follower dc sweep on the line
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}
xref VDDA 0 VDDA VDDA pbias ncore vref det menbias_ref

vsrc src 0 1.0
xrsrc src vinp 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1
xbuf VDDA 0 pbias VDDA 0 vinp vout vout menbias_buffer

xline vout line 0 line_load

.control
dc vsrc 0.8 1.25 5m
set wr_singlescale
set wr_vecnames
wrdata follow.dat v(src) v(line) v(vref)
.endc
.end
