.subckt olpf_bias VDD VSS NB PB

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
XRB1 reference rb1 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=65.5 ; four segments of about 31 kOhm
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=65.5
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=65.5
XRB4 rb3 shifted VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=65.5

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
