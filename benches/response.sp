* olpf response at codes 0 to 7
.param vdd=1.8 vin_ofs=0 code=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2+vin_ofs} ac 1
rsrc src vin 1k
xdut vin vout conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_analog
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib xdut.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save vout

* ONE CODE AT A TIME
* One IP is stepped through the codes with alterparam, since eight IPs in one deck hold about
* 2 GB of device models and run six times slower.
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
  ac dec 100 100 100meg

  * CURVE FOR THE DATASHEET
  set wr_singlescale
  set wr_vecnames
  wrdata response_code{$k}.dat vdb(vout)

  * CORNER, PEAKING AND PHASE
  meas ac gain_dc$k find vdb(vout) at=100
  meas ac gain_max$k max vdb(vout) from=100 to=1meg
  let level = gain_dc$k - 3
  meas ac fc$k when vdb(vout)=$&level fall=1
  meas ac phase$k find vp(vout) at=fc$k
  let nominal = 40e3 / ($k + 1)
  let fc_error_pct = 100 * abs(fc$k - nominal) / nominal
  let peaking_db = gain_max$k - gain_dc$k
  let fc_phase_deg = phase$k * 180 / pi
  let fc_stop = 20 * fc$k
  print fc_error_pct peaking_db fc_phase_deg

  * STOPBAND
  * The least attenuation from 20 times this code's corner up to 100 MHz, against the 100 Hz gain.
  meas ac stop_max$k max vdb(vout) from=$&fc_stop to=100meg
  let stopband_db = gain_dc$k - stop_max$k
  print stopband_db
  let fc_hz = fc$k
  set fc$k = "$&fc_hz"
end

let tuning_ratio = $fc0 / $fc7
print tuning_ratio
.endc
.end
