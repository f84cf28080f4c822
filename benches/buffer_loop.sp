buffer alone: loop gain with and without the line, bias from a bench current
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}

* bias: 10 uA into the reference's diode-connected unit device
ibias1 pbias1 0 10u
xdiode1 pbias1 pbias1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1
ibias2 pbias2 0 10u
xdiode2 pbias2 pbias2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1

* input through the 100 kohm of the vref node
vsrc src 0 1.0
xrsrc1 src vin1 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1
xrsrc2 src vin2 0 sky130_fd_pr__res_high_po_0p35 L=90 mult=1

* loaded follower
xbuf1 VDDA 0 pbias1 0 VDDA 0 vin1 fb1 out_loaded menbias_buffer
vprobe1 fb1 out_loaded dc 0 ac 1
xline out_loaded line1d 0 line_load

* unloaded follower
xbuf2 VDDA 0 pbias2 0 VDDA 0 vin2 fb2 out_unloaded menbias_buffer
vprobe2 fb2 out_unloaded dc 0 ac 1

.control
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
.endc
.end
