.subckt olpf_bank_unit TOP BOT trim_pf=0

* UNIT CAPACITOR
* The fixed unit gives up trim_pf in XC5 and XC6, half each. Their side s solves
* 2.0 fF/um2 * s^2 + 0.76 fF/um * s = C(29.85 um) - trim_pf / 2 with the typical MIM constants,
* so s is exactly 29.85 um at zero trim. The side is written out on each line, because a .param
* inside this subcircuit breaks when the netlist carries it twice.
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 ; largest side the generator draws
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 ; as XC0
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 ; as XC0
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 ; as XC0
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 ; as XC0
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={(-0.76+sqrt(0.5776+8*(1804.7-500*trim_pf)))/4} l={(-0.76+sqrt(0.5776+8*(1804.7-500*trim_pf)))/4} ; trimmed in the fixed unit
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={(-0.76+sqrt(0.5776+8*(1804.7-500*trim_pf)))/4} l={(-0.76+sqrt(0.5776+8*(1804.7-500*trim_pf)))/4} ; as XC5
.ends olpf_bank_unit
