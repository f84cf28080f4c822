buffer input step on the line
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}
xref VDDA 0 VDDA VDDA pbias ncore vref det menbias_ref

* the source resistor matches the impedance of the vref node
vsrc src 0 pwl(0 0.9 0.2u 0.9 0.205u 1.1 1.6u 1.1 1.605u 0.9)
xrsrc src vinp 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1
xbuf VDDA 0 pbias VDDA 0 vinp vout vout menbias_buffer

xline vout line 0 line_load

.control
save v(src) v(line) v(vref)
tran 0.5n 3u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(src) v(line) v(vref)
.endc
.end
