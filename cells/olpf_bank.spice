.subckt olpf_bank TOP RET HOLDV CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 VDD VSS trim_pf=0

* SWITCHES
XSW TOP HOLDV CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 G0 G1 G2 VDD VSS olpf_bank_switches

* UNITS
XU0 TOP RET olpf_bank_unit trim_pf={trim_pf} ; fixed unit
XU1 G0 RET olpf_bank_unit
XU2 G1 RET olpf_bank_unit
XU3 G1 RET olpf_bank_unit
XU4 G2 RET olpf_bank_unit
XU5 G2 RET olpf_bank_unit
XU6 G2 RET olpf_bank_unit
XU7 G2 RET olpf_bank_unit

.ends olpf_bank
