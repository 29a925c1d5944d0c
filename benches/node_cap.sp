* olpf_core node capacitance at VC and VOUT, for the fixed-unit trims
.param vdd=1.8 code=0 probe_vout=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_bias.spice
.include ../cells/olpf_core.spice

* N1 and VOUT are held, so X follows Y and no current reaches Z+, and VC looks like a plain
* capacitance from the injection source. For the VOUT reading VOUT is let go through 1 GOhm.
vdd vdd 0 {vdd}
xbias vdd 0 nb pb olpf_bias
xdut n1 vout vmid conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 nb pb olpf_core
vmid vmid 0 {vdd/2}
vn1 n1 0 {vdd/2}
rvout vout vhold {1m + probe_vout * 1g}
vvout vhold 0 {vdd/2}
ivc 0 xdut.vc dc 0 ac {1-probe_vout}
ivout 0 vout dc 0 ac {probe_vout}
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save xdut.vc vout

* CAPACITANCE AT VC, CODES 0 AND 1
* At 10 kHz R_z Cu is under 0.04 rad, so R_z changes the reading by less than 0.2%.
foreach k 0 1
  alterparam code=$k
  reset
  op

  * BIAS GUARD
  let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
  let ib = -i(vib)
  if ib < ib_floor
    echo "ERROR: bias current of code $k is below half of its expected value"
  end

  ac lin 1 10k 10k
  let cap = imag(1 / v(xdut.vc)) / (2 * pi * 10k) * 1e12
  set vc_cap$k = "$&cap"
end
let vc_code0_pf = $vc_cap0
let vc_unit_pf = $vc_cap1 - $vc_cap0
let cl_excess_pf = vc_code0_pf - vc_unit_pf
print vc_code0_pf vc_unit_pf cl_excess_pf

* CAPACITANCE AT VOUT
* Read at 10 MHz, where the inductor and the Z- path carry under a hundredth of the current of
* a 0.2 pF parasitic.
alterparam code=0
alterparam probe_vout=1
reset
op
ac lin 1 10meg 10meg
let vout_core_pf = imag(1 / v(vout)) / (2 * pi * 10meg) * 1e12
print vout_core_pf
.endc
.end
