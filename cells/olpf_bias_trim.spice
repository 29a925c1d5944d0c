.subckt olpf_bias_trim VDD VSS NB PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* MIRROR
* Every branch runs at Ib through a PB unit, so PB is the gate of a true unit. Each unit
* sits under an lvt cascode whose gate is PB as well. The cascode needs about 0.4 V less
* gate drive than the unit, which then keeps 0.45 to 0.65 V across it whatever VDD does.
XPD pd PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PB unit, diode of the M2 branch
XPR pr PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PB unit, feeds M1 and Rb
XPN pn PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PB unit, feeds the NB diode
XPDC PB PB pd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, closes the PB diode
XPRC reference PB pr VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, W/L 4 leaves the unit out of triode at slow
XPNC NB PB pn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MULTIPLIER CORE
* The resistor sits between the gates, not in a source, so the drop is n UT ln(K/2) at
* Ib/2 with every body at VSS. Ib = n UT ln(4)/Rb and a pair of the same devices at Ib
* then has gm = ln(4)/Rb. A source resistor would give Ib = UT ln(K)/Rb and leave n in gm.
XM1 reference reference VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; unit, W/L 20 keeps IC near 0.04 at Ib/2
XM3 shifted reference VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; copy of M1, sinks Ib/2 through Rb
XM2A m2d shifted VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; four units, K = 4
XM2B m2d shifted VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2C m2d shifted VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2D m2d shifted VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* M2 CASCODE
* Without it the M2 drains sit on PB and follow VDD, and drain-induced barrier lowering
* then moves Ib by about 25 %/V. The gate is NB, which is stiff and leaves the M2 drains
* near 0.2 V. Keep the device small because its drain capacitance on PB sets most of the
* supply ripple on NB at 100 kHz.
XCN PB NB m2d VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; lvt, leaves 0.17 to 0.23 V across M2

* RB
* Rb is set so that a pair of core units at Ib gives 10 uS. Simulation puts gm Rb near
* 1.25 rather than ln(4), so Rb is about 125 kOhm and not the 139 kOhm of the estimate.
* A high TRIM bit inserts 2^i * 3.137 kOhm (0.025 Rb), so Rb and every time constant of the
* conveyor and the OTA scale by t = 0.70 + 0.025 * TRIM. Each segment is lengthened by the
* 0.25 kOhm of its switch at tt, and the fixed part is shortened by five of them.
XRB0 reference rb1 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=6.084 ; 3.39 kOhm, bit 0
XRB1 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=12.746 ; 6.53 kOhm, bit 1
XRB2 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=26.071 ; 12.80 kOhm, bit 2
XRB3 rb3 rb4 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=52.718 ; 25.35 kOhm, bit 3
XRB4A rb4 rb45 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=52.446 ; bit 4 in two pieces of 25.23 kOhm
XRB4B rb45 rb5 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=52.446
XRBF1 rb5 rbf1 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=60.16 ; 0.70 Rb less five switches, three pieces of 28.86 kOhm
XRBF2 rbf1 rbf2 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=60.16
XRBF3 rbf2 shifted VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=60.16

* RB TRIM SWITCHES
* The string sits near 0.45 V, so an nfet alone conducts from every corner's supply.
XSW0 reference sg0 rb1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.23 to 0.30 kOhm over the corners
XSW1 rb1 sg1 rb2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW2 rb2 sg2 rb3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW3 rb3 sg3 rb4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW4 rb4 sg4 rb5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI0N sg0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P sg0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N sg1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P sg1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N sg2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P sg2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N sg3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P sg3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N sg4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P sg4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NB OUTPUT
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NB unit

* START-UP
* The kick lifts the M2 gates and never pulls PB. Forcing PB overdrives M1, the drop on
* Rb then holds the M2 gates low and the bias latches at several uA with the kick on.
* The sense copy sits on the M2 gates too, so it reads the core rather than NB, which
* rises long before the large core gates are charged. The pull-up is about 0.4 of the
* copy's final current. XSN lifts NB in the same way, because the M2 cascode takes its gate
* from NB and would otherwise hold the M2 branch off.
XSU1 su1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stack of twelve, about 0.1 Ib idle
XSU2 su2 VSS su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3 su3 VSS su2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4 su4 VSS su3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU5 su5 VSS su4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU6 su6 VSS su5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU7 su7 VSS su6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU8 su8 VSS su7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU9 su9 VSS su8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU10 su10 VSS su9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU11 su11 VSS su10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU12 sense VSS su11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD sense shifted VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; copy of an M2 unit, sinks Ib/4
XST VDD sense shifted VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; follower, lifts the M2 gates while the loop is off
XSN VDD sense NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; follower, as XST

.ends
