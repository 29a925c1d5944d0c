* olpf supply rejection at codes 0 to 7
.param vdd=1.8 vin_ofs=0 code=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* The input is held at its DC level, so VOUT carries only what comes from VDD.
vdd vdd 0 dc {vdd} ac 1
vin src 0 dc {vdd/2+vin_ofs}
rsrc src vin 1k
xdut vin vout conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_analog
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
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

  * SUPPLY PATHS AT 100 KHZ
  * Each node's own rejection of VDD, to tell the paths apart. NB is taken against VSS and PB
  * against VDD, as their devices see them. xy is X less Y of the conveyor, whose ripple acts as a
  * source in series with the inductor and reaches VOUT through the filter's own response.
  let pb_db = db(v(vdd) - v(xdut.xfilter.pb))
  let xy_db = db(v(xdut.xfilter.xcore.x) - v(xdut.xfilter.n1))
  meas ac vc_100k$k find vdb(xdut.xfilter.xcore.vc) at=100k
  meas ac n1_100k$k find vdb(xdut.xfilter.n1) at=100k
  meas ac nb_100k$k find vdb(xdut.xfilter.nb) at=100k
  meas ac pb_100k$k find pb_db at=100k
  meas ac xy_100k$k find xy_db at=100k
  let vc_psr_100k_db = -vc_100k$k
  let n1_psr_100k_db = -n1_100k$k
  let nb_psr_100k_db = -nb_100k$k
  let pb_psr_100k_db = -pb_100k$k
  let xy_psr_100k_db = -xy_100k$k
  print vc_psr_100k_db n1_psr_100k_db nb_psr_100k_db pb_psr_100k_db xy_psr_100k_db
end
.endc
.end
