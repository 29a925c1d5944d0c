.subckt olpf_bank_rz TOP RET HOLDV CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 VDD VSS trim_pf=0 rz_l=41 rz_fixed_l=58

* SWITCHES
XSW TOP HOLDV CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 G0 G1 G2 VDD VSS olpf_bank_switches

* UNITS WITH R_Z
* R_z in series with every unit gives each code the same zero at 1/(2 pi R_z Cu), which cancels
* the loop delay of the Z+ copy and the OTA (about 0.47 us at tt). The fixed unit gets a longer
* R_z, because the parasitic at TOP sits outside every R_z. Switches and units are those of olpf_bank.
XZ0 TOP P0 VSS sky130_fd_pr__res_high_po_0p35 l={rz_fixed_l} ; fixed unit
XU0 P0 RET olpf_bank_unit trim_pf={trim_pf}
XZ1 G0 P1 VSS sky130_fd_pr__res_high_po_0p35 l={rz_l}
XU1 P1 RET olpf_bank_unit
XZ2 G1 P2 VSS sky130_fd_pr__res_high_po_0p35 l={rz_l}
XU2 P2 RET olpf_bank_unit
XZ3 G1 P3 VSS sky130_fd_pr__res_high_po_0p35 l={rz_l}
XU3 P3 RET olpf_bank_unit
XZ4 G2 P4 VSS sky130_fd_pr__res_high_po_0p35 l={rz_l}
XU4 P4 RET olpf_bank_unit
XZ5 G2 P5 VSS sky130_fd_pr__res_high_po_0p35 l={rz_l}
XU5 P5 RET olpf_bank_unit
XZ6 G2 P6 VSS sky130_fd_pr__res_high_po_0p35 l={rz_l}
XU6 P6 RET olpf_bank_unit
XZ7 G2 P7 VSS sky130_fd_pr__res_high_po_0p35 l={rz_l}
XU7 P7 RET olpf_bank_unit

.ends olpf_bank_rz
