bank: reference, mirror bank and power-down switches, columns held at vcol
.param vdd=1.8 vddd=1.8 vcol=1.5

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
xref vdda 0 on arm pbias ncore vref det menbias_ref
xmirror vdda 0 pbias nbias vcas iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 menbias_mirror
xswitch vdda vddd 0 pd en stup_rel buf_en det ref_ok on arm buf_on buf_on_b pbias ncore nbias vcas
+ vline menbias_pdsw
cline vline 0 20p

* columns, 5 pF each, held through 1 kohm
ccol0 iout0 0 5p
rcol0 iout0 col0 1k
vcol0 col0 0 {vcol}
ccol1 iout1 0 5p
rcol1 iout1 col1 1k
vcol1 col1 0 {vcol}
ccol2 iout2 0 5p
rcol2 iout2 col2 1k
vcol2 col2 0 {vcol}
ccol3 iout3 0 5p
rcol3 iout3 col3 1k
vcol3 col3 0 {vcol}
ccol4 iout4 0 5p
rcol4 iout4 col4 1k
vcol4 col4 0 {vcol}
ccol5 iout5 0 5p
rcol5 iout5 col5 1k
vcol5 col5 0 {vcol}
ccol6 iout6 0 5p
rcol6 iout6 col6 1k
vcol6 col6 0 {vcol}
ccol7 iout7 0 5p
rcol7 iout7 col7 1k
vcol7 col7 0 {vcol}

.control
tran 2n 4u
meas tran vref_v avg v(vref) from=3.5u to=4u
meas tran i0 avg i(vcol0) from=3.5u to=4u
meas tran i1 avg i(vcol1) from=3.5u to=4u
meas tran i2 avg i(vcol2) from=3.5u to=4u
meas tran i3 avg i(vcol3) from=3.5u to=4u
meas tran i4 avg i(vcol4) from=3.5u to=4u
meas tran i5 avg i(vcol5) from=3.5u to=4u
meas tran i6 avg i(vcol6) from=3.5u to=4u
meas tran i7 avg i(vcol7) from=3.5u to=4u
let currents = -1e6 * vector(8)
let currents[0] = -1e6 * i0
let currents[1] = -1e6 * i1
let currents[2] = -1e6 * i2
let currents[3] = -1e6 * i3
let currents[4] = -1e6 * i4
let currents[5] = -1e6 * i5
let currents[6] = -1e6 * i6
let currents[7] = -1e6 * i7
let index = 0
while index < 8
  let value = currents[index]
  echo "iout_ua = $&value"
  let index = index + 1
end
let deviation = 100 * (currents[0] - mean(currents)) / mean(currents)
echo "iout_dev_pct = $&deviation"
echo "vref_v = $&vref_v"
.endc
.end
