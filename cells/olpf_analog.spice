.subckt olpf_analog VIN VOUT CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
xfilter VIN VOUT VMID VMID FOLLOW FOLLOW CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS olpf_filter
.ends

* The mid-rail buffer and the follower close their loops one level up, so the loop-gain benches
* can open them at VFB and FOLLOW_FB and keep every other connection.
.subckt olpf_filter VIN VOUT VMID VFB FOLLOW FOLLOW_FB CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* INPUT RESISTOR
xr VIN N1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS olpf_r

* ACTIVE INDUCTOR
xcore N1 VOUT VMID CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS NB PB olpf_core

* SHUNT CAPACITOR BANK
* The trim takes out the parasitic at VOUT, the 1 pF load and the follower's input included, and
* what the Z- lag and the trimmed R1's switch nodes leave at VOUT. It was taken from the response at
* tt, where code 0 then sits within 0.3% of twice code 1. The off groups wait at FOLLOW, a copy of
* VOUT, so that a code change moves no charge.
xcs VOUT VSS FOLLOW CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 VDD VSS olpf_bank trim_pf=2.30
xfollow VOUT FOLLOW FOLLOW_FB VDD VSS NBV olpf_follow

* BIAS AND MID-RAIL
* The core has a bias of its own whose Rb takes the trim, so every time constant of the conveyor
* and the OTA scales with R, R1 and R_z. The buffer and the follower keep the untrimmed bias.
xbias VDD VSS NB PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 olpf_bias_trim
xbiasv VDD VSS NBV PBV olpf_bias
xvmid VMID VFB VDD VSS NBV olpf_vmid

* WIRE LOAD ESTIMATES
xwvin VIN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwvmid VMID VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwfollow FOLLOW VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends
