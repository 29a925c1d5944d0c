* olpf offset across the active inductor, one mismatch sample
.param vdd=1.8 vin_ofs=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2+vin_ofs}
rsrc src vin 1k
xdut vin vout conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_analog
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code=0
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib xdut.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
op

* BIAS GUARD
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
let ib = -i(vib)
if ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end

let offset_mv = 1e3 * (v(xdut.xfilter.n1) - v(vout))
let vout_vin_mv = 1e3 * (v(vout) - v(vin))
print offset_mv vout_vin_mv
.endc
.end
