* olpf supply rejection at codes 0 to 7
.param vdd=1.8 vin_ofs=0 code=0
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* The input is held at its DC level, so VOUT carries only what comes from VDD.
vdd vdd 0 dc {vdd} ac 1
vin src 0 dc {vdd/2+vin_ofs}
rsrc src vin 1k
xdut vin vout conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_analog
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xib xdut.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save all

* ONE CODE AT A TIME
* One IP is stepped through the codes with alterparam, as in the response bench.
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
  ac dec 20 1k 100meg

  * CURVES FOR THE DATASHEET
  set wr_singlescale
  set wr_vecnames
  wrdata psr_code{$k}.dat vdb(vout) vdb(xdut.vmid)

  * REJECTION
  * VMID is printed too, since its ripple reaches VOUT through the parasitic at VC.
  meas ac gain_100k$k find vdb(vout) at=100k
  meas ac gain_10m$k find vdb(vout) at=10meg
  meas ac vmid_100k$k find vdb(xdut.vmid) at=100k
  let psr_100k_db = -gain_100k$k
  let psr_10m_db = -gain_10m$k
  let vmid_psr_100k_db = -vmid_100k$k
  print psr_100k_db psr_10m_db vmid_psr_100k_db
end
.endc
.end
