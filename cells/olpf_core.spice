.subckt olpf_core N1 VOUT VMID CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS NB PB

* CURRENT CONVEYOR
xccii N1 X VC VOUT VDD VSS NB PB olpf_ccii

* R1
xr1 X VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VMID VDD VSS olpf_r1_trim

* TRANSCONDUCTOR
xota VC VMID VOUT N1 VDD VSS NB olpf_ota

* INDUCTOR CAPACITOR BANK
* Returned to VMID so that the OTA sees only the capacitor voltage. The trim takes out the parasitic at VC.
xcl VC VMID VMID CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 VDD VSS olpf_bank_rz trim_pf=0.26

.ends
