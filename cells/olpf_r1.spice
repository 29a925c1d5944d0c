.subckt olpf_r1 A B VSS

* SEGMENTS
* R1 + r_x sets R1eff = 1.0 MOhm. The CCII benches load X with this same cell.
xr1a A r1_1 VSS sky130_fd_pr__res_high_po_0p35 l=188.5 ; four equal segments, 0.35 um wide
xr1b r1_1 r1_2 VSS sky130_fd_pr__res_high_po_0p35 l=188.5
xr1c r1_2 r1_3 VSS sky130_fd_pr__res_high_po_0p35 l=188.5
xr1d r1_3 B VSS sky130_fd_pr__res_high_po_0p35 l=188.5
.ends olpf_r1
