* olpf_core active inductor as a two-port, codes 0 to 7
.param vdd=1.8 code=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_bias.spice
.include ../cells/olpf_core.spice

vdd vdd 0 {vdd}
xbias vdd 0 nb pb olpf_bias
xdut n1 vout vmid conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 nb pb olpf_core
vmid vmid 0 {vdd/2}
vout vout 0 {vdd/2}
iin 0 n1 dc 0 ac 1
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save n1

* ONE CODE AT A TIME
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  op

  * BIAS GUARD
  * A beta multiplier can sit at zero current after a failed operating point.
  let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
  let ib = -i(vib)
  if ib < ib_floor
    echo "ERROR: bias current of code $k is below half of its expected value"
  end

  * PHASE AT THE NOMINAL CORNER
  let f_nominal = 40e3 / ($k + 1)
  set f_nominal = "$&f_nominal"
  ac lin 1 $f_nominal $f_nominal
  let phase_deg = vp(n1) * 180 / pi
  let inductance_h = vm(n1) / (2 * pi * real(frequency))
  print phase_deg inductance_h
end
.endc
.end
