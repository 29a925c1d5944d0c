.subckt olpf_r A B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* TRIM SEGMENTS
* A high TRIM bit inserts its segment, of 2^i * 11.176 kOhm (0.025 R), so R = 447 kOhm * t with
* t = 0.70 + 0.025 * TRIM. Each segment is lengthened by the 0.61 kOhm of its switch at tt, and the
* fixed part is shortened by five of them, which makes the law exact at tt whatever the code.
* The segments sit at the A (VIN) end, so the gates at VDD couple into the source side and not into N1.
XR0 A T1 VSS sky130_fd_pr__res_high_po_0p35 l=10.882 ; 11.79 kOhm, bit 0
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_0p35 l=22.115 ; 22.97 kOhm, bit 1
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_0p35 l=44.580 ; 45.32 kOhm, bit 2
XR3 T3 T4 VSS sky130_fd_pr__res_high_po_0p35 l=89.512 ; 90.02 kOhm, bit 3
XR4A T4 T45 VSS sky130_fd_pr__res_high_po_0p35 l=89.200 ; bit 4 in two pieces of 89.72 kOhm
XR4B T45 T5 VSS sky130_fd_pr__res_high_po_0p35 l=89.200

* FIXED PART
XRF1 T5 F1 VSS sky130_fd_pr__res_high_po_0p35 l=102.84 ; 0.70 R less five switches, three pieces of 103.29 kOhm
XRF2 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 l=102.84
XRF3 F2 B VSS sky130_fd_pr__res_high_po_0p35 l=102.84

* BYPASS SWITCHES
* lvt transmission gates, since A sits at mid-rail where a regular pair is below threshold at slow.
* The wells sit on A, which the source drives, so no well junction reaches N1 or VDD.
XN0 A N0G T1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; conducts low in the swing, at fast
XP0 A TRIM0 T1 A sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; conducts at slow, where the nfet is off at mid-rail
XN1 T1 N1G T2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 T1 TRIM1 T2 A sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2 T2 N2G T3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 T2 TRIM2 T3 A sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3 T3 N3G T4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 T3 TRIM3 T4 A sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4 T4 N4G T5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 T4 TRIM4 T5 A sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GATE INVERTERS
XI0N N0G TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P N0G TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N N1G TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P N1G TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N N2G TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P N2G TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N N3G TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P N3G TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N N4G TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P N4G TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends olpf_r
