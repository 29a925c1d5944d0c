.subckt olpf_core N1 VOUT VMID CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 VDD VSS NB PB

* CURRENT CONVEYOR
xccii N1 X VC VOUT VDD VSS NB PB olpf_ccii

* R1
xr1 X VOUT VSS olpf_r1

* TRANSCONDUCTOR
xota VC VMID VOUT N1 VDD VSS NB olpf_ota

* INDUCTOR CAPACITOR BANK
* Returned to VMID so that the OTA sees only the capacitor voltage. The trim takes out the parasitic at VC.
xcl VC VMID VMID CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 VDD VSS olpf_bank_rz trim_pf=0.35

* WIRE LOAD ESTIMATES
* About 20 fF to VSS on each signal net, and the budgeted 20 fF from VDD into N1, VC and VOUT.
xwn1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwx X VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwvc VC VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwvout VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xkn1 VDD N1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xkvc VDD VC sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xkvout VDD VOUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends
