monitor: VDDA supply monitor, trip and release on a slow ramp, then its response to a step 20 mV below the trip
.param vdd=1.8 vddd=1.8 vtop={max(vdd, 1.7)} vlow=1.4 vstep=1.5 edge=10n tramp=8u tstep=70u
.include spice/loads.spice

* first run: VDDA wakes at the corner's supply or 1.7 V, whichever is higher, falls to vlow in 30 us
* and comes back in 30 us
* second run: no ramp; VDDA wakes at vtop and steps at 3 us to vstep, 20 mV below the trip of the
* first run, with a 10 ns edge
vramp ramp 0 pwl(0 {vtop} {tramp} {vtop} {tramp + 30u} {vlow} {tramp + 60u} {vtop})
vstep vdda ramp pwl(0 0 {tstep} 0 {tstep + edge} {vstep - vtop})
vddd vddd 0 {vddd}

* en high throughout, start-up never released
ven en_drive 0 {vddd}
ren en_drive en 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
vstup stup_drive 0 0
rstup stup_drive stup_rel 1k
vbufen bufen_drive 0 0
rbufen bufen_drive buf_en 1k

* blocks
xref vdda 0 on arm pbias ncore vref det pcas menbias_ref
xmirror vdda 0 pbias nbias vcas iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 pcas menbias_mirror
xswitch vdda vddd 0 pd en stup_rel buf_en det ref_ok on arm buf_on buf_on_b pbias ncore nbias vcas
+ vline on_b menbias_pdsw
cline vline 0 20p

* columns at 1 V
xcol0 iout0 col 0 column_load
xcol1 iout1 col 0 column_load
xcol2 iout2 col 0 column_load
xcol3 iout3 col 0 column_load
xcol4 iout4 col 0 column_load
xcol5 iout5 col 0 column_load
xcol6 iout6 col 0 column_load
xcol7 iout7 col 0 column_load
vcol col 0 1.0

.control
save v(vdda) v(det)
tran 20n 68u 0 50n
meas tran trip_v find v(vdda) when v(det)=0.7 fall=1 from=8u
meas tran release_v find v(vdda) when v(det)=0.7 rise=1 from=38u
let step_level = trip_v - 0.02
alterparam vstep = $&step_level
alterparam tramp = 100u
alterparam tstep = 3u
set trip_level = $&trip_v
reset
tran 0.5n 3.5u 0 1n
meas tran trip_time_s when v(vdda)=$trip_level fall=1 from=2.9u
meas tran det_fall_s when v(det)=0.7 fall=1 from=2.9u
let response_ns = 1e9*(det_fall_s - trip_time_s)
echo "response_ns = $&response_ns"
.endc
.end
