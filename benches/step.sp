buffer wake through the switches, then an input step on the line
.param vdd=1.8 vddd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* reference on, start-up released and buffer enabled at 0.1 us as in a wake
ven en_drive 0 {vddd}
ren en_drive en 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vrelease release_drive 0 pwl(0 0 0.1u 0 0.101u {vddd})
rstup release_drive stup_rel 1k
rbufen release_drive buf_en 1k
xref VDDA 0 on arm pbias ncore vref det pcas menbias_ref
xswitch VDDA VDDD 0 pd en stup_rel buf_en det ref_ok on arm buf_on buf_on_b pbias ncore nbias vcas
+ vout on_b menbias_pdsw

* mirror bias nodes that the switches clamp, loaded as in the macro
cnbias nbias 0 10f
cvcas vcas 0 10f

* the source resistor matches the impedance of the vref node
vsrc src 0 pwl(0 0.9 1.6u 0.9 1.605u 1.1 3u 1.1 3.005u 0.9)
xrsrc src vinp 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1
xbuf VDDA 0 pbias on_b buf_on buf_on_b vinp vout vout menbias_buffer

xline vout line 0 line_load

.control
save v(src) v(line) v(vref) v(buf_en)
tran 0.5n 4.4u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(src) v(line) v(vref) v(buf_en)
.endc
.end
