buffer offset and line noise at the far end
.param vdd=1.8
.include spice/loads.spice

vdda VDDA 0 {vdd}
xref VDDA 0 VDDA VDDA pbias ncore vref det pcas menbias_ref
xbuf VDDA 0 pbias 0 VDDA 0 vref vout vout menbias_buffer
xline vout line 0 line_load

* reference port for .noise, outside the circuit
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

* KLU gives wrong .noise results
.options sparse

.control
* noise runs first: an operating point left by op made its own fail to converge
noise v(line) vnoise dec 20 1k 10meg
let line_noise = 1e6*onoise_total
op
if (v(vref) > 0.6) & (v(vref) < 1.4)
  let offset = 1e3*(v(line) - v(vref))
  echo "offset_mv = $&offset"
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata line_noise.dat onoise_spectrum
  setplot noise2
  echo "noise_uv = $&line_noise"
end
.endc
.end
