* olpf mid-rail buffer loop gain with its real load, codes 0 and 7
.param vdd=1.8 vin_ofs=0
.include lib/olpf_bench.spice
.include ../cells/olpf_core.spice

* FILTER WITH THE BUFFER LOOP BROKEN AT VFB
* This copies the wiring of olpf_analog, except that VFB is fed through a bench L and C: the L closes the
* loop at DC and the C injects the test signal. VFB is a gate, so the break loads nothing.
.subckt vmid_case VMID VFB ISENSE VDD VSS code=0
vin src VSS dc {vdd/2+vin_ofs}
rsrc src vin 1k
xra vin r_1 VSS sky130_fd_pr__res_high_po_0p35 l=111.36
xrb r_1 r_2 VSS sky130_fd_pr__res_high_po_0p35 l=111.36
xrc r_2 r_3 VSS sky130_fd_pr__res_high_po_0p35 l=111.36
xrd r_3 n1 VSS sky130_fd_pr__res_high_po_0p35 l=111.36
xcore n1 vout VMID conn0 conn1 conn2 hold0 hold1 hold2 VDD VSS nb pb olpf_core
xcs vout VSS VMID conn0 conn1 conn2 hold0 hold1 hold2 VDD VSS olpf_bank trim_pf=1.5
xbias VDD VSS nb pb olpf_bias
xvmid VMID VFB VDD VSS nb olpf_vmid
xwvmid VMID VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cload vout VSS 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 VDD VSS olpf_code_levels code={code}
xib nb ISENSE VSS olpf_ib_probe
lbreak VMID VFB 1e9
.ends

vdd vdd 0 {vdd}
xk kelvin 0 olpf_kelvin
xcase0 vmid0 vfb0 isense0 vdd 0 vmid_case code=0
vib0 isense0 0 {vdd/2}
cinj0 vfb0 inj 1
xcase7 vmid7 vfb7 isense7 vdd 0 vmid_case code=7
vib7 isense7 0 {vdd/2}
cinj7 vfb7 inj 1
vinj inj 0 dc 0 ac 1

.control
save all
op

* BIAS GUARD
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
foreach k 0 7
  let ib = -i(vib$k)
  if ib < ib_floor
    echo "ERROR: bias current of code $k is below half of its expected value"
  end
end

ac dec 50 1 100meg

* PHASE MARGIN PER CODE
foreach k 0 7
  let loop_gain = -v(vmid$k) / v(vfb$k)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain) * 180 / pi
  meas ac unity$k when loop_db=0 fall=1
  meas ac phase$k find loop_phase at=unity$k
  let pm_deg = 180 + phase$k
  print pm_deg
end
.endc
.end
