buffer closed-loop 10 mV step with and without the line
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}

* loaded follower
xref1 VDDA 0 VDDA VDDA pbias1 ncore1 vref1 det1 pcas1 menbias_ref
vstep1 vin1 vref1 pwl(0 0 1u 0 1.001u 10m)
xbuf1 VDDA 0 pbias1 0 VDDA 0 vin1 out_loaded out_loaded menbias_buffer
xline out_loaded line1d 0 line_load

* unloaded follower
xref2 VDDA 0 VDDA VDDA pbias2 ncore2 vref2 det2 pcas2 menbias_ref
vstep2 vin2 vref2 pwl(0 0 1u 0 1.001u 10m)
xbuf2 VDDA 0 pbias2 0 VDDA 0 vin2 out_unloaded out_unloaded menbias_buffer

.control
tran 0.1n 2u 0 0.1n
let step_loaded = v(vin1) - v(vref1)
let step_unloaded = v(vin2) - v(vref2)
set wr_singlescale
set wr_vecnames
wrdata ring.dat step_loaded step_unloaded v(out_loaded) v(out_unloaded) v(vref1) v(vref2)
.endc
.end
