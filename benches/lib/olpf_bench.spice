* Bench parts shared by the olpf decks. Nothing here is part of the IP.

* STATIC CODE THROUGH KIT BUFFERS
* The AC benches hold the code still, so CONN and HOLD come from static levels through sky130_fd_sc_hd buffers.
.subckt olpf_code_levels CONN0 CONN1 CONN2 HOLD0 HOLD1 HOLD2 VDD VSS code=0
vc0 c0 VSS {vdd*(code-2*floor(code/2))}
vc1 c1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 VSS {vdd*floor(code/4)}
vh0 h0 VSS {vdd*(1-code+2*floor(code/2))}
vh1 h1 VSS {vdd*(1-floor(code/2)+2*floor(code/4))}
vh2 h2 VSS {vdd*(1-floor(code/4))}
xc0 c0 VSS VSS VDD VDD CONN0 sky130_fd_sc_hd__buf_2
xc1 c1 VSS VSS VDD VDD CONN1 sky130_fd_sc_hd__buf_2
xc2 c2 VSS VSS VDD VDD CONN2 sky130_fd_sc_hd__buf_2
xh0 h0 VSS VSS VDD VDD HOLD0 sky130_fd_sc_hd__buf_2
xh1 h1 VSS VSS VDD VDD HOLD1 sky130_fd_sc_hd__buf_2
xh2 h2 VSS VSS VDD VDD HOLD2 sky130_fd_sc_hd__buf_2
.ends

* STATIC TRIM THROUGH KIT BUFFERS
.subckt olpf_trim_levels TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS trim=12
vt0 t0 VSS {vdd*(trim-2*floor(trim/2))}
vt1 t1 VSS {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 VSS {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 VSS {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 t4 VSS {vdd*floor(trim/16)}
xt0 t0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xt1 t1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xt2 t2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xt3 t3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xt4 t4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
.ends

* BIAS CURRENT PROBE
* One NB unit copies Ib from the sense node D, loading NB with a gate only. The deck holds D at
* mid-rail with a source of its own, which then reads -Ib and keeps the supply current the IP's.
.subckt olpf_ib_probe NB D VSS
xm D NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ABSOLUTE TEMPERATURE
* Ib follows T/Rb, so the guard scales its expectation with the corner's temperature.
.subckt olpf_kelvin T VSS
btemp T VSS v=temper+273.15
rload T VSS 1meg
.ends

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
