* olpf supply current, settled after power-up
.param vdd=1.8 vin_ofs=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* SUPPLY RAMP AND INPUT
* The switch drivers sit on the IP's supply. The input source follows the supply up, as the amplifier's output would.
vdd vdd 0 pwl(0 0 10u {vdd})
vin src 0 pwl(0 0 10u {vdd/2+vin_ofs})
rsrc src vin 1k
xdut vin vout conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_analog
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code=0
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib xdut.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save i(vdd) i(vib) v(kelvin) v(vout) v(vin)
tran 0.1u 1m uic

* BIAS GUARD
meas tran ib avg i(vib) from=0.9m to=1m
meas tran kelvin avg v(kelvin) from=0.9m to=1m
let ib_floor = 0.5 * 0.42e-6 * kelvin / 300.15
if -ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end

meas tran idd avg i(vdd) from=0.9m to=1m
let idd_ua = -1e6 * idd
print idd_ua
.endc
.end
