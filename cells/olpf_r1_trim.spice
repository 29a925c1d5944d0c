.subckt olpf_r1_trim A B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 WELL VDD VSS

* SEGMENTS
* R1 + r_x sets R1eff = 1.0 MOhm at t = 1, and R1 scales by t with Rb. Every unit is 1/40 of R1,
* 18.85 kOhm, so a high TRIM bit inserts 2^i units. The switches add about 0.6 kOhm each at tt,
* 0.24% of R1 at TRIM = 12, which moves the corner by half that and is left uncompensated.
* The trim units sit at the B (VOUT) end, since a gate charge into X would reach VC through Z+.
XU1 U1 B VSS sky130_fd_pr__res_high_po_0p35 l=17.98 ; bit 0, one unit 0.35 um wide
XU2 U2 U1 VSS sky130_fd_pr__res_high_po_0p35 l=17.98 ; bit 1
XU3 U3 U2 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU4 U4 U3 VSS sky130_fd_pr__res_high_po_0p35 l=17.98 ; bit 2
XU5 U5 U4 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU6 U6 U5 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU7 U7 U6 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU8 U8 U7 VSS sky130_fd_pr__res_high_po_0p35 l=17.98 ; bit 3
XU9 U9 U8 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU10 U10 U9 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU11 U11 U10 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU12 U12 U11 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU13 U13 U12 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU14 U14 U13 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU15 U15 U14 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU16 U16 U15 VSS sky130_fd_pr__res_high_po_0p35 l=17.98 ; bit 4
XU17 U17 U16 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU18 U18 U17 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU19 U19 U18 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU20 U20 U19 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU21 U21 U20 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU22 U22 U21 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU23 U23 U22 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU24 U24 U23 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU25 U25 U24 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU26 U26 U25 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU27 U27 U26 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU28 U28 U27 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU29 U29 U28 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU30 U30 U29 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU31 U31 U30 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU32 U32 U31 VSS sky130_fd_pr__res_high_po_0p35 l=17.98 ; fixed
XU33 U33 U32 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU34 U34 U33 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU35 U35 U34 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU36 U36 U35 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU37 U37 U36 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU38 U38 U37 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU39 U39 U38 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU40 U40 U39 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU41 U41 U40 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU42 U42 U41 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU43 U43 U42 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU44 U44 U43 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU45 U45 U44 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU46 U46 U45 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU47 U47 U46 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU48 U48 U47 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU49 U49 U48 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU50 U50 U49 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU51 U51 U50 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU52 U52 U51 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU53 U53 U52 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU54 U54 U53 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU55 U55 U54 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU56 U56 U55 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU57 U57 U56 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU58 U58 U57 VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XU59 A U58 VSS sky130_fd_pr__res_high_po_0p35 l=17.98

* BYPASS SWITCHES
* lvt transmission gates. An open pfet puts its whole gate on its well, so the wells sit on WELL
* (VMID in the core) and not on VOUT, where two open gates at TRIM = 12 read about 48 fF from VDD.
* The nfets are 1 um wide for the same reason, since a closed one puts its gate on the string.
XN0 B N0G U1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 B TRIM0 U1 WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 U1 N1G U3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 U1 TRIM1 U3 WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2 U3 N2G U7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 U3 TRIM2 U7 WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3 U7 N3G U15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 U7 TRIM3 U15 WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4 U15 N4G U31 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 U15 TRIM4 U31 WELL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

.ends olpf_r1_trim
