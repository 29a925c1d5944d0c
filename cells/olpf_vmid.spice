.subckt olpf_vmid VMID VFB VDD VSS NB

* DIVIDER
* Each half is sixteen 225 um segments of 0.35 um poly, 3.6 MOhm, so the divider draws
* 0.25 uA and its Thevenin resistance of 1.8 MOhm is the R of the supply filter.
XRU1 VDD upper1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225 ; 225 kOhm segment
XRU2 upper1 upper2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU3 upper2 upper3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU4 upper3 upper4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU5 upper4 upper5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU6 upper5 upper6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU7 upper6 upper7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU8 upper7 upper8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU9 upper8 upper9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU10 upper9 upper10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU11 upper10 upper11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU12 upper11 upper12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU13 upper12 upper13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU14 upper13 upper14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU15 upper14 upper15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRU16 upper15 tap VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL1 tap lower1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL2 lower1 lower2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL3 lower2 lower3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL4 lower3 lower4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL5 lower4 lower5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL6 lower5 lower6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL7 lower6 lower7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL8 lower7 lower8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL9 lower8 lower9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL10 lower9 lower10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL11 lower10 lower11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL12 lower11 lower12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL13 lower12 lower13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL14 lower13 lower14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL15 lower14 lower15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225
XRL16 lower15 VSS VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=225

* SUPPLY FILTER
* Sixteen MIMs give 28.8 pF, a 3.1 kHz pole at tt and about 4 kHz at fast.
XCF1 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 ; largest drawable MIM
XCF2 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF3 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF4 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF5 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF6 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF7 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF8 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF9 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF10 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF11 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF12 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF13 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF14 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF15 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCF16 tap VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* FAST CHARGE
* The supply filter needs some 400 us to come within 1 mV of mid-rail. At power-up both strings are
* bypassed down to the segment next to the tap, which leaves 112 kOhm on 28.8 pF. ARMED starts at VDD
* through its capacitor, and once the bias runs an NB stack pulls it down and ends the fast charge, so
* the filter keeps its full rejection in operation and draws nothing more. Three inverters square the
* slow fall of ARMED, because a bypass that opens late pulls the tap off mid-rail. Once the fast
* charge ends, XNS parts the NB stack from ARMED and XHL then latches ARMED low. On the stack alone
* ARMED followed VDD through its capacitor and coupled into NB through the stack's gates, which cost
* 0.5 dB of psr_100k at fast, and a latch that pulled ARMED down through the stack kicked NB.
XCA armed VDD sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 ; timer, 1.8 pF per MIM
XCB armed VDD sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XNS armed charge stack0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parts the stack from ARMED once the fast charge ends
XNA stack0 NB stack1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four NB units in series sink about Ib/4
XNB stack1 NB stack2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC stack2 NB stack3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND stack3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHL armed charge_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latches ARMED low after XNS has opened, so the stack and NB see no step
XIP settle armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, ARMED crosses slowly
XIN settle armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJP charge settle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJN charge settle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP charge_n charge VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN charge_n charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBU upper15 charge_n VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; bypasses XRU1 to XRU15, Ron near that of XBL keeps the tap within 1 mV
XBL lower1 charge VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; bypasses XRL2 to XRL16

* INPUT PAIR
XMA mirror tap tail VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; bias core unit, weak inversion leaves the tail 0.2 V at slow
XMB VMID VFB tail VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* LOAD MIRROR
XPA mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short L puts the mirror pole well above the loop crossover
XPB VMID mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL
XT1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NB unit, four give 4 Ib
XT2 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
