* olpf mid-rail buffer loop gain with its real load, codes 0 and 7
.param vdd=1.8 vin_ofs=0 code=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* FILTER WITH THE BUFFER LOOP OPEN AT VFB
* olpf_filter is the whole analog IP less the ties of VFB to VMID and of FOLLOW_FB to FOLLOW, which
* the deck ties as olpf_analog does. A bench L closes the buffer loop at DC
* and a bench C injects the test signal. VFB is a gate, so the break loads nothing.
vdd vdd 0 {vdd}
vin src 0 dc {vdd/2+vin_ofs}
rsrc src vin 1k
xdut vin vout vmid vfb follow follow conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_filter
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib xdut.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin
lbreak vmid vfb 1e9
cinj vfb inj 1
vinj inj 0 dc 0 ac 1

.control
save vmid vfb

* ONE CODE AT A TIME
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
  let loop_gain = -v(vmid) / v(vfb)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac unity$k when loop_db=0 fall=1
  meas ac phase$k find loop_phase at=unity$k
  let pm_deg = 180 + phase$k
  print pm_deg
end
.endc
.end
