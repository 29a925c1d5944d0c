.subckt olpf_bank_switches TOP HOLDV CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 G0 G1 G2 VDD VSS

* GROUP 0, ONE UNIT
XDC0 CONN0 CONN0N CONN0P VDD VSS olpf_bank_driver
XDH0 HOLD0 HOLD0N HOLD0P VDD VSS olpf_bank_driver
XSC0 G0 TOP CONN0N CONN0P HOLDV VSS olpf_bank_switch
XSH0 G0 HOLDV HOLD0N HOLD0P HOLDV VSS olpf_bank_switch

* GROUP 1, TWO UNITS
XDC1 CONN1 CONN1N CONN1P VDD VSS olpf_bank_driver
XDH1 HOLD1 HOLD1N HOLD1P VDD VSS olpf_bank_driver
XSC1a G1 TOP CONN1N CONN1P HOLDV VSS olpf_bank_switch
XSC1b G1 TOP CONN1N CONN1P HOLDV VSS olpf_bank_switch
XSH1a G1 HOLDV HOLD1N HOLD1P HOLDV VSS olpf_bank_switch
XSH1b G1 HOLDV HOLD1N HOLD1P HOLDV VSS olpf_bank_switch

* GROUP 2, FOUR UNITS
XDC2 CONN2 CONN2N CONN2P VDD VSS olpf_bank_driver
XDH2 HOLD2 HOLD2N HOLD2P VDD VSS olpf_bank_driver
XSC2a G2 TOP CONN2N CONN2P HOLDV VSS olpf_bank_switch
XSC2b G2 TOP CONN2N CONN2P HOLDV VSS olpf_bank_switch
XSC2c G2 TOP CONN2N CONN2P HOLDV VSS olpf_bank_switch
XSC2d G2 TOP CONN2N CONN2P HOLDV VSS olpf_bank_switch
XSH2a G2 HOLDV HOLD2N HOLD2P HOLDV VSS olpf_bank_switch
XSH2b G2 HOLDV HOLD2N HOLD2P HOLDV VSS olpf_bank_switch
XSH2c G2 HOLDV HOLD2N HOLD2P HOLDV VSS olpf_bank_switch
XSH2d G2 HOLDV HOLD2N HOLD2P HOLDV VSS olpf_bank_switch

.ends olpf_bank_switches

.subckt olpf_bank_switch A B GN GP WELL VSS
* The well sits on HOLDV. It never couples VDD into TOP, and its junctions see at most
* the offset of TOP from VMID.
XN A GN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 21 kOhm per unit at slow with XP
XP A GP B WELL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the top of the TOP range
.ends olpf_bank_switch

.subckt olpf_bank_driver IN GN GP VDD VSS
XN1 GP IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XP1 GP IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice XN1
XN2 GN GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XN1
XP2 GN GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XP1
.ends olpf_bank_driver
