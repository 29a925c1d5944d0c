.subckt olpf_follow IN OUT FB VDD VSS NB

* TAIL
XT1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NB unit, two give 2 Ib
XT2 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* lvt keeps the tail near 0.24 V with IN at 0.76 V at slow. The area is for matching, 1.4 mV sigma
* for the pair.
XI1 da IN tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; IN, the only gate on VOUT
XI2 db FB tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT CASCODES
* The mirror node follows VDD, so XCA keeps it off the drain of XI1 and out of VOUT. XCB gives XI2
* the same drain voltage, which removes the systematic offset of a plain five-transistor stage.
XCA mirror vcas da VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low VGS in 0.5 V of room at slow
XCB OUT vcas db VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N CASCODE GATE
* A copy of the VCP branch runs through a diode into the tail, so VCAS rides the tail and holds the
* pair near 0.13 V of VDS over the whole input range. Its current must not come from the mirror:
* with VCAS taken from the mirror current, a power-up left the stage at zero current.
XPC1 vcas vcp pc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copies the VCP branch, about Ib/8
XPC2 pc vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked as XBP2
XDC vcas vcas tail VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the NB unit's W/L at Ib/8

* LOAD MIRROR
* Regular-Vt P devices need 1.1 V of VSG at slow, which leaves the input cascode in triode, so the
* mirror is lvt and long for matching. Regular-Vt cascodes put the mirror drains near 0.2 V below
* VDD, equal on both sides.
XPA sa mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; area for matching
XPB sb mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPCA mirror vcp sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, low VSG
XPCB OUT vcp sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P CASCODE GATE
XBN1 vcp NB bn VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked with XBN2, about Ib/8
XBN2 bn NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 vcp vcp bp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long diode, sets VCP
XBP2 bp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked to double the length

* OUTPUT
* The 1 pF holds the unity-gain frequency near 1 MHz at code 7, where no unit is held, well under
* the mirror pole.
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
