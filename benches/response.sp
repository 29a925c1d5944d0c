* olpf response at codes 0 to 7
.param vdd=1.8 vin_ofs=0
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* ONE IP AT ONE CODE
.subckt response_case VOUT ISENSE VDD VSS code=0
vin src VSS dc {vdd/2+vin_ofs} ac 1
rsrc src vin 1k
xdut vin VOUT conn0 conn1 conn2 hold0 hold1 hold2 VDD VSS olpf_analog
cload VOUT VSS 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 VDD VSS olpf_code_levels code={code}
xib xdut.nb ISENSE VSS olpf_ib_probe
.ends

vdd vdd 0 {vdd}
xk kelvin 0 olpf_kelvin
xcase0 vout0 isense0 vdd 0 response_case code=0
vib0 isense0 0 {vdd/2}
xcase1 vout1 isense1 vdd 0 response_case code=1
vib1 isense1 0 {vdd/2}
xcase2 vout2 isense2 vdd 0 response_case code=2
vib2 isense2 0 {vdd/2}
xcase3 vout3 isense3 vdd 0 response_case code=3
vib3 isense3 0 {vdd/2}
xcase4 vout4 isense4 vdd 0 response_case code=4
vib4 isense4 0 {vdd/2}
xcase5 vout5 isense5 vdd 0 response_case code=5
vib5 isense5 0 {vdd/2}
xcase6 vout6 isense6 vdd 0 response_case code=6
vib6 isense6 0 {vdd/2}
xcase7 vout7 isense7 vdd 0 response_case code=7
vib7 isense7 0 {vdd/2}

.control
save all
op

* BIAS GUARD
* A beta multiplier can sit at zero current after a failed operating point.
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
foreach k 0 1 2 3 4 5 6 7
  let ib = -i(vib$k)
  if ib < ib_floor
    echo "ERROR: bias current of code $k is below half of its expected value"
  end
end

ac dec 100 100 10meg

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata response.dat vdb(vout0) vdb(vout1) vdb(vout2) vdb(vout3) vdb(vout4) vdb(vout5) vdb(vout6) vdb(vout7)

* CORNER, PEAKING AND PHASE PER CODE
foreach k 0 1 2 3 4 5 6 7
  meas ac gain_dc$k find vdb(vout$k) at=100
  meas ac gain_max$k max vdb(vout$k) from=100 to=1meg
  let level = gain_dc$k - 3
  meas ac fc$k when vdb(vout$k)=$&level fall=1
  meas ac phase$k find vp(vout$k) at=fc$k
  let nominal = 40e3 / ($k + 1)
  let fc_error_pct = 100 * abs(fc$k - nominal) / nominal
  let peaking_db = gain_max$k - gain_dc$k
  let fc_phase_deg = phase$k * 180 / pi
  print fc_error_pct peaking_db fc_phase_deg
end

let tuning_ratio = fc0 / fc7
print tuning_ratio
.endc
.end
