output currents against column voltage, the columns ramped slowly once the bank has settled
.param vdd=1.8 vddd=1.8 vlow=0.3 vhigh=1.8
.include spice/loads.spice

* supplies and controls
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_drive 0 pwl 0 0 0.2u 0 0.201u {vddd}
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

* columns held at vlow until 4 us, then ramped to vhigh in 20 us
vcol col 0 pwl(0 {vlow} 4u {vlow} 24u {vhigh} 25u {vhigh})

* each output sensed at its pin, so that the 5 pF of its column stays out of the reading
vsense0 iout0 out0 0
xcol0 out0 col 0 column_load
vsense1 iout1 out1 0
xcol1 out1 col 0 column_load
vsense2 iout2 out2 0
xcol2 out2 col 0 column_load
vsense3 iout3 out3 0
xcol3 out3 col 0 column_load
vsense4 iout4 out4 0
xcol4 out4 col 0 column_load
vsense5 iout5 out5 0
xcol5 out5 col 0 column_load
vsense6 iout6 out6 0
xcol6 out6 col 0 column_load
vsense7 iout7 out7 0
xcol7 out7 col 0 column_load

* trapezoidal integration rings from step to step on the outputs at the lowest column voltage
.options method=gear

.control
save v(col) v(vref) i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
tran 5n 25u 0 20n
set wr_singlescale
set wr_vecnames
wrdata iout_vcol.dat v(col) v(vref) i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
.endc
.end
