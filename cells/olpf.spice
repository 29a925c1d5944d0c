.subckt olpf VIN VOUT CODE2 CODE1 CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK RST_N READY VDD VSS

* LOGIC
* olpf_ctrl runs as RTL through d_cosim. The bench defines the model olpf_ctrl_rtl, since only it knows
* where the compiled RTL lies. Icarus maps the vectors in the order of the module's ports, inputs
* then outputs, each port with its high bit first.
ain [CLK RST_N CODE2 CODE1 CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
+ [clk_d rst_n_d code2_d code1_d code0_d trim4_d trim3_d trim2_d trim1_d trim0_d] olpf_logic_in
actrl [clk_d rst_n_d code2_d code1_d code0_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [conn2_d conn1_d conn0_d hold2_d hold1_d hold0_d set4_d set3_d set2_d set1_d set0_d ready_d] olpf_ctrl_rtl
aout [conn2_d conn1_d conn0_d hold2_d hold1_d hold0_d set4_d set3_d set2_d set1_d set0_d ready_d]
+ [conn2_l conn1_l conn0_l hold2_l hold1_l hold0_l set4_l set3_l set2_l set1_l set0_l ready_l] olpf_logic_out
* One threshold at mid-rail. A band between two thresholds hands the RTL an unknown on every CLK edge,
* and Icarus takes both 0 to x and x to 1 as rising edges, so one edge would advance olpf_ctrl twice.
.model olpf_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model olpf_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* SWITCH AND STATUS DRIVERS
xbc0 conn0_l VSS VSS VDD VDD CONN0 sky130_fd_sc_hd__buf_2
xbc1 conn1_l VSS VSS VDD VDD CONN1 sky130_fd_sc_hd__buf_2
xbc2 conn2_l VSS VSS VDD VDD CONN2 sky130_fd_sc_hd__buf_2
xbh0 hold0_l VSS VSS VDD VDD HOLD0 sky130_fd_sc_hd__buf_2
xbh1 hold1_l VSS VSS VDD VDD HOLD1 sky130_fd_sc_hd__buf_2
xbh2 hold2_l VSS VSS VDD VDD HOLD2 sky130_fd_sc_hd__buf_2
xbt0 set0_l VSS VSS VDD VDD TRIM_SET0 sky130_fd_sc_hd__buf_2
xbt1 set1_l VSS VSS VDD VDD TRIM_SET1 sky130_fd_sc_hd__buf_2
xbt2 set2_l VSS VSS VDD VDD TRIM_SET2 sky130_fd_sc_hd__buf_2
xbt3 set3_l VSS VSS VDD VDD TRIM_SET3 sky130_fd_sc_hd__buf_2
xbt4 set4_l VSS VSS VDD VDD TRIM_SET4 sky130_fd_sc_hd__buf_2
xbr ready_l VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

* FILTER
xanalog VIN VOUT CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 TRIM_SET0 TRIM_SET1 TRIM_SET2 TRIM_SET3 TRIM_SET4 VDD VSS
+ olpf_analog

.ends
