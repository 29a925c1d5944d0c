.subckt test_string A B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
XR0 A T1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR2A T2 T25 VSS sky130_fd_pr__res_high_po_0p35 l=20
XR2B T25 T3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XF B T3 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=300
XN0 A N0G T1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0 T1 TRIM0 A A sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 T1 N1G T2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 T2 TRIM2 T3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI0N N0G TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P N0G TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N N1G TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P N1G TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
