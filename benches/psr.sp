* olpf supply rejection at codes 0 to 7
.param vdd=1.8 vin_ofs=0
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* ONE IP AT ONE CODE
* The input is held at its DC level, so VOUT carries only what comes from VDD.
.subckt psr_case VOUT ISENSE VDD VSS code=0
vin src VSS dc {vdd/2+vin_ofs}
rsrc src vin 1k
xdut vin VOUT conn0 conn1 conn2 hold0 hold1 hold2 VDD VSS olpf_analog
cload VOUT VSS 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 VDD VSS olpf_code_levels code={code}
xib xdut.nb ISENSE VSS olpf_ib_probe
.ends

vdd vdd 0 dc {vdd} ac 1
xk kelvin 0 olpf_kelvin
xcase0 vout0 isense0 vdd 0 psr_case code=0
vib0 isense0 0 {vdd/2}
xcase1 vout1 isense1 vdd 0 psr_case code=1
vib1 isense1 0 {vdd/2}
xcase2 vout2 isense2 vdd 0 psr_case code=2
vib2 isense2 0 {vdd/2}
xcase3 vout3 isense3 vdd 0 psr_case code=3
vib3 isense3 0 {vdd/2}
xcase4 vout4 isense4 vdd 0 psr_case code=4
vib4 isense4 0 {vdd/2}
xcase5 vout5 isense5 vdd 0 psr_case code=5
vib5 isense5 0 {vdd/2}
xcase6 vout6 isense6 vdd 0 psr_case code=6
vib6 isense6 0 {vdd/2}
xcase7 vout7 isense7 vdd 0 psr_case code=7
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

ac dec 20 1k 100meg

* REJECTION PER CODE
* VMID is printed too, since its ripple reaches VOUT through the parasitic at VC.
foreach k 0 1 2 3 4 5 6 7
  meas ac gain_100k$k find vdb(vout$k) at=100k
  meas ac gain_10m$k find vdb(vout$k) at=10meg
  meas ac vmid_100k$k find vdb(xcase{$k}.xdut.vmid) at=100k
  let psr_100k_db = -gain_100k$k
  let psr_10m_db = -gain_10m$k
  let vmid_psr_100k_db = -vmid_100k$k
  print psr_100k_db psr_10m_db vmid_psr_100k_db
end
.endc
.end
