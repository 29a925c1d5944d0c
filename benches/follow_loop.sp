* olpf follower loop gain with its real load, codes 0 and 7
.param vdd=1.8 vin_ofs=0 code=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* FILTER WITH THE FOLLOWER LOOP OPEN AT FOLLOW_FB
* The follower's load is the C_S bank behind its HOLD switches, with every switch well, so the
* whole analog IP is simulated. A bench L closes the loop at DC and a bench C injects the test
* signal. FOLLOW_FB is a gate, so the break loads nothing.
vdd vdd 0 {vdd}
vin src 0 dc {vdd/2+vin_ofs}
rsrc src vin 1k
xdut vin vout vmid vmid follow follow_fb conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_filter
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib xdut.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin
lbreak follow follow_fb 1e9
cinj follow_fb inj 1
vinj inj 0 dc 0 ac 1

.control
save follow follow_fb

* CODES 0 AND 7
* Code 0 holds all seven switched units (88 pF) and code 7 none, so the follower sees only the
* switches and their wells.
foreach k 0 7
  alterparam code=$k
  reset
  op

  * BIAS GUARD
  let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
  let ib = -i(vib)
  if ib < ib_floor
    echo "ERROR: bias current of code $k is below half of its expected value"
  end
  ac dec 50 1 100meg

  * PHASE MARGIN
  let loop_gain = -v(follow) / v(follow_fb)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac unity$k when loop_db=0 fall=1
  meas ac phase$k find loop_phase at=unity$k
  let pm_deg = 180 + phase$k
  let unity_khz = unity$k / 1e3
  print pm_deg unity_khz
end
.endc
.end
