.subckt olpf_ota INP INN OUTP OUTN VDD VSS NB

* TAIL
XT1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NB unit
XT2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NB unit

* INPUT PAIR
* Each side is one multiplier core unit of olpf_bias at Ib, same device type and body tie, so the
* slope factor cancels and Gm = ln(4)/Rb. Its drain transcapacitance alone costs about 9 ns.
XI1 CA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; core unit
XI2 CB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; core unit

* INPUT CASCODES
* The pair drains sit below the PMOS diodes, which follow VDD, so the cascodes keep XI1's
* gate-drain capacitance from coupling VDD into INP. VCAS rides an NB-unit diode above TAIL,
* which holds the pair at about 0.12 V VDS at slow whatever the input common mode.
XCA DA VCAS CA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, low VGS in a 0.23 V drain room
XCB DB VCAS CB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XCA

* CASCODE GATE
* XT3 takes the diode's quarter current back out of TAIL, so each side of the pair stays at Ib.
XBP5 BP5 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copies the VCP branch current
XBP6 VCAS VCP BP5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked as XBP2
XBN4 VCAS VCAS TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NB unit as diode, sets the pair VDS
XT3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter of the NB unit, as XBN1

* PMOS LOAD AND COPIES, SIDE A
* Low-voltage cascode mirrors hold every main device at the same VSD, so the copies track the
* load at any output voltage. The mirrors are sized for the output match, since R_z in the C_L
* bank cancels their delay. The P devices run in weak inversion at W/L 11, since a strongly
* inverted load put DA so low when cold that the input cascode fell into triode and VDD reached
* INP through the pair.
XPA SA DA VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; weak inversion keeps DA high, area for the output match
XPCA DA VCP SA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak inversion, low VSG
XPA1 SA1 DA VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 1:1 copy of XPA to OUTP
XPCA1 OUTP VCP SA1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPCA
XPA2 SA2 DA VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 1:1 copy of XPA to mirror A
XPCA2 GA VCP SA2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPCA

* PMOS LOAD AND COPIES, SIDE B
XPB SB DB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; as XPA
XPCB DB VCP SB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPCA
XPB1 SB1 DB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 1:1 copy of XPB to OUTN
XPCB1 OUTN VCP SB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPCA
XPB2 SB2 DB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 1:1 copy of XPB to mirror B
XPCB2 GB VCP SB2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XPCA

* NMOS MIRROR A TO OUTN
XNCA GA VCN TA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak inversion, low VGS
XNA TA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=11 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; moderate inversion, area for the output match
XNCA1 OUTN VCN TA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNCA
XNA1 TA1 GA VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=11 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; 1:1 copy of XNA to OUTN

* NMOS MIRROR B TO OUTP
XNCB GB VCN TB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNCA
XNB TB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=11 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; as XNA
XNCB1 OUTP VCN TB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNCA
XNB1 TB1 GB VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=11 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; 1:1 copy of XNB to OUTP

* CASCODE BIAS
* Both branches run near Ib/4 from a long NB device. The stacked long diodes sit about 0.25 V
* beyond a cascode gate, which becomes the VDS of the mirror devices.
XBN1 VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter of the NB unit
XBP1 VCP VCP BP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long diode, sets VCP
XBP2 BP1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked to double the length
XBP3 VCN VCP BP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copies the VCP branch current
XBP4 BP3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked as XBP2
XBN2 VCN VCN BN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long diode, sets VCN
XBN3 BN1 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked to double the length

.ends olpf_ota
