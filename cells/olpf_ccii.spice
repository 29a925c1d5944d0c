.subckt olpf_ccii Y X ZP ZN VDD VSS NB PB

* BIAS
* Every source and sink is a P or N unit at Ib/6 in moderate inversion, with its drain
* held near the voltage its copies see, since a 0.5 V spread moved the unit current by
* several percent. Units longer than the 20 um model limit are split in series.
* Every P unit ends in a 2/0.5 piece at its drain. That piece saturates and shields the long
* pieces, whose drain junction and pbias overlap otherwise carry the supply into the level shifts
* and so onto X. All P units carry it, so their ratios hold.
xrefc pbias rcas refd VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, keeps VDD off the reference and is narrow so that refd sits low under pbias
xrefa refd NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two NB units sink 2 Ib, so pbias slews in about 100 us at slow
xrefb refd NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The reference cascode takes its gate from PB, never from pbias, so the reference has no
* loop to power up dead.
xrcsa rcas PB rcs_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four PB units in series, about Ib/4
xrcsb rcs_1 PB rcs_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcsc rcs_2 PB rcs_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcsd rcs_3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcda rcas rcas rcd_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long lvt diode, puts the NB units about 0.25 V off VSS
xrcdb rcd_1 rcas rcd_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcdc rcd_2 rcas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc pbias pcas pdrain VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the diode drain where the sources sit
xpd1c pdrain pbias pd1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1a pd1_2 pbias pd1_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; twelve P units, 13/30 in two pieces and the drain piece, Ib/6 each at IC near 1.5
xpd1b pd1_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd2c pdrain pbias pd2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2a pd2_2 pbias pd2_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd2b pd2_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd3c pdrain pbias pd3_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3a pd3_2 pbias pd3_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd3b pd3_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd4c pdrain pbias pd4_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4a pd4_2 pbias pd4_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd4b pd4_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd5c pdrain pbias pd5_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd5a pd5_2 pbias pd5_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd5b pd5_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd6c pdrain pbias pd6_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd6a pd6_2 pbias pd6_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd6b pd6_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd7c pdrain pbias pd7_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd7a pd7_2 pbias pd7_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd7b pd7_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd8c pdrain pbias pd8_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd8a pd8_2 pbias pd8_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd8b pd8_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd9c pdrain pbias pd9_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd9a pd9_2 pbias pd9_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd9b pd9_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd10c pdrain pbias pd10_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd10a pd10_2 pbias pd10_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd10b pd10_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd11c pdrain pbias pd11_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd11a pd11_2 pbias pd11_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd11b pd11_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd12c pdrain pbias pd12_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd12a pd12_2 pbias pd12_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpd12b pd12_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xns1c nfeed pbias ns1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns1a ns1_2 pbias ns1_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; two P units set the N unit
xns1b ns1_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xns2c nfeed pbias ns2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2a ns2_2 pbias ns2_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xns2b ns2_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xnsc nbias pcas nfeed VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds their drains with the other P units
xndc nbias ncas ndrain VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the diode drain near the sinks
xnd1a ndrain nbias nd1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; N unit, 4/60 in three pieces, Ib/6
xnd1b nd1_1 nbias nd1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd1c nd1_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2a ndrain nbias nd2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2b nd2_1 nbias nd2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2c nd2_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
xcbsc ncas pbias cbs_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbsa cbs_2 pbias cbs_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; P unit
xcbsb cbs_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xcbna ncas ncas cbn_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long lvt diode, VGS about 0.25 V over the cascodes
xcbnb cbn_1 ncas cbn_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbnc cbn_2 ncas cbn_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbnd cbn_3 ncas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The pcas sink runs from NB, not nbias. Fed from nbias it closed a loop through the cascodes
* that powered up with pcas at VDD and pbias at VSS at the slow corner.
xcbka pcas NB cbk_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six NB units in series, about Ib/6
xcbkb cbk_1 NB cbk_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbkc cbk_2 NB cbk_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbkd cbk_3 NB cbk_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbke cbk_4 NB cbk_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbkf cbk_5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbp pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long lvt diode, VSG about 0.3 V over the cascodes

* N SIDE LEVEL SHIFT
* xnk holds the follower drain near X, as xd2 sees, to cancel DIBL between them. Its drain is
* on VDD, so its gate-drain overlap couples the supply into ngate. It is drawn at a quarter of the width
* that would put nyd exactly at X, which quarters that coupling.
* Four chain units cut the ngate impedance, since the Cgs of xmn couples X onto ngate.
xsb1c ngate pbias sb1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drain piece of the unit
xsb1a sb1_2 pbias sb1_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; four P units, 4 Ib/6 into the chain
xsb1b sb1_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsb2c ngate pbias sb2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2a sb2_2 pbias sb2_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsb2b sb2_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsb3c ngate pbias sb3_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb3a sb3_2 pbias sb3_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsb3b sb3_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsb4c ngate pbias sb4_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb4a sb4_2 pbias sb4_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsb4b sb4_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xd1a ngate ngate nmid VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; W/L 40 keeps ngate off VDD at slow with low passives
xd1b ngate ngate nmid VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd1c ngate ngate nmid VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd1d ngate ngate nmid VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd2a nmid nmid nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; pairs with the follower at nlow
xd2b nmid nmid nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd2c nmid nmid nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd2d nmid nmid nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnya nyd Y nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; four units at the chain current
xnyb nyd Y nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnyc nyd Y nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnyd nyd Y nlow VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnk VDD ngate nyd VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; a quarter of the density of xmn, nyd about 30 mV under X
xsn1a nlow nbias sn1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eight N units, follower plus chain
xsn1b sn1_1 nbias sn1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1c sn1_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2a nlow nbias sn2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2b sn2_1 nbias sn2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2c sn2_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3a nlow nbias sn3_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3b sn3_1 nbias sn3_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3c sn3_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4a nlow nbias sn4_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4b sn4_1 nbias sn4_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4c sn4_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5a nlow nbias sn5_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5b sn5_1 nbias sn5_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn5c sn5_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn6a nlow nbias sn6_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn6b sn6_1 nbias sn6_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn6c sn6_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn7a nlow nbias sn7_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn7b sn7_1 nbias sn7_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn7c sn7_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn8a nlow nbias sn8_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn8b sn8_1 nbias sn8_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn8c sn8_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P SIDE LEVEL SHIFT
* The wells of xe2, xpk and xmp sit at pyd, which follows pgate, so the gate-to-well
* capacitance of xmp is bootstrapped and X does not pull pgate.
xsp1c phigh pbias sp1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drain piece of the unit
xsp1a sp1_2 pbias sp1_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; six P units, follower plus chain
xsp1b sp1_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp2c phigh pbias sp2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2a sp2_2 pbias sp2_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp2b sp2_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp3c phigh pbias sp3_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp3a sp3_2 pbias sp3_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp3b sp3_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp4c phigh pbias sp4_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp4a sp4_2 pbias sp4_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp4b sp4_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp5c phigh pbias sp5_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp5a sp5_2 pbias sp5_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp5b sp5_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp6c phigh pbias sp6_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp6a sp6_2 pbias sp6_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xsp6b sp6_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpya pyd Y phigh phigh sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; three units, W/L 30 for headroom at slow
xpyb pyd Y phigh phigh sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpyc pyd Y phigh phigh sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xe1a pmid pmid phigh phigh sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; pairs with the follower at phigh
xe1b pmid pmid phigh phigh sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xe1c pmid pmid phigh phigh sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xe2a pgate pgate pmid pyd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; same density and body as xmp
xe2b pgate pgate pmid pyd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xe2c pgate pgate pmid pyd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpka VSS pgate pyd pyd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; same density as xe2, puts pyd at pmid
xpkb VSS pgate pyd pyd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpkc VSS pgate pyd pyd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsa1a pgate nbias sa1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three N units out of the chain
xsa1b sa1_1 nbias sa1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1c sa1_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2a pgate nbias sa2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2b sa2_1 nbias sa2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2c sa2_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa3a pgate nbias sa3_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa3b sa3_1 nbias sa3_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa3c sa3_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* X STAGE
xmn foldn ngate X VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; one quarter of the xd1 group, Iq = Ib/6
xmp foldp pgate X pyd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; one third of the xe2 group, Iq = Ib/6

* FOLDS
* foldp tracks pgate so that xmp and xe2 see the same VSD. In weak inversion at the fast
* corner VSG is under 4 UT and any VSD difference shows up as V_XY.
* foldn tracks ngate through xfng in the same way. Held from pcas it followed VDD, and the
* DIBL of xmn and the foldn capacitance then put the supply on X and Z+. The wells of xfn and
* xfng sit on their sources, since on VDD their body effect and junctions moved ngate with the supply.
xbp1c foldn pbias bp1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1a bp1_2 pbias bp1_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; two P units, Iq plus the fold current
xbp1b bp1_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xbp2c foldn pbias bp2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2a bp2_2 pbias bp2_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xbp2b bp2_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xfn dn fngate foldn foldn sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, low impedance at foldn, well on its source
xfngs1c ngate pbias fngs1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drain piece of the unit
xfngs1a fngs1_2 pbias fngs1_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; P unit into ngate for the xfng diode
xfngs1b fngs1_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xfng fngate fngate ngate ngate sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same density and body tie as xfn, so foldn sits at ngate
xfngka fngate nbias fngk_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; N unit, returns the xfng current
xfngkb fngk_1 nbias fngk_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfngkc fngk_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn1a foldp nbias bn1_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two N units
xbn1b bn1_1 nbias bn1_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn1c bn1_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2a foldp nbias bn2_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2b bn2_1 nbias bn2_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2c bn2_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfp dp fgate foldp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak inversion, low impedance at foldp
xfgsc fgate pbias fgs_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfgsa fgs_2 pbias fgs_1 VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; P unit into the xfg diode
xfgsb fgs_1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xfg fgate fgate pgate VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same density as xfp, so foldp sits at pgate
xfgka pgate nbias fgk_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; N unit, returns the xfg current
xfgkb fgk_1 nbias fgk_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfgkc fgk_2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N MIRROR
* The Z+ copies are sized for matching. Their delay, about 0.4 us at tt with the p side, is
* cancelled by R_z in the C_L bank, so only the slow, cold headroom limits them.
xm1c dn ncas cn1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode in the diode branch
xm1 cn1 dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; W/L 0.03, moderate inversion and area for the Z+ match
xzpnc ZP ncas cn2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps ZP off the copy
xzpn cn2 dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; copy of xm1
xtnc tp ncas cn3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode
xtn cn3 dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; copy of xm1 into the turnaround

* P MIRROR
xm2c dp pcas cp1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode in the diode branch
xm2 cp1 dp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; W/L 40 keeps dp high for xfp when cold, area for the Z+ match
xzppc ZP pcas cp2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps ZP off the copy
xzpp cp2 dp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; copy of xm2
xtpc tn pcas cp3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode
xtp cp3 dp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; copy of xm2 into the turnaround

* ZN TURNAROUNDS
xu1c tp pcas cp4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode in the diode branch
xu1 cp4 tp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; off the ZP path, larger for the ZN gain
xznpc ZN pcas cp5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps ZN off the copy
xznp cp5 tp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xu1
xu2c tn ncas cn4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode in the diode branch
xu2 cn4 tn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off the ZP path, larger for the ZN gain
xznnc ZN ncas cn5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps ZN off the copy
xznn cn5 tn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of xu2

* PBIAS DECAP
* pbias holds the gates of 58 P units, and its wiring and gate fringe put about 0.13 pF of it on VSS
* in the drawn core, which moves the P units off VDD at 100 kHz. Four lvt gates to VDD, in moderate
* inversion at the P unit VSG, keep pbias on the supply.
xdca VDD pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; decap, source, drain and body on VDD
xdcb VDD pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; as xdca
xdcc VDD pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; as xdca
xdcd VDD pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; as xdca

.ends
