# olpf

olpf is the offset-cancellation low-pass filter of a SKY130 optical-receiver limiting amplifier. It is
a second-order RLC low-pass whose series inductor is a floating active inductor: a class-AB CCII± and
a dual-output OTA around a switched MIM bank, L = C_L R1eff / gm. A 3-bit code sets k = code + 1 units
in both the inductor's capacitor bank and the shunt bank, so the -3 dB corner steps from 40 kHz
(code 0) to 5 kHz (code 7) while Q stays at 0.707. No capacitor is external.

```
             R 447k     N1                                VOUT
 VIN ----/\/\/\---------+---------------------------------+------ VOUT
                        |                                 |
                        +-- Y    olpf_ccii  X --R1 0.75M->|
                        |        ZP --> VC  ZN ---------->|
                        +-- OUTN olpf_ota   OUTP -------->|
                                 INP = VC, INN = VMID     |
                                 C_L bank, k x 12.6 pF    C_S bank, k x 12.6 pF
                                 from VC to VMID          to VSS

 olpf_bias_trim (NB, PB) feeds the core, olpf_bias the mid-rail buffer and the follower, and
 olpf_vmid (VMID) the core and the banks. olpf_follow copies VOUT for the off groups of the C_S
 bank, so a code change moves no charge onto VOUT. R, R1 and the core's Rb are trimmed together.
 CODE[2:0], TRIM[4:0], CLK, RST_N --> olpf_ctrl --> CONN[2:0], HOLD[2:0], TRIM_SET[4:0], READY
```

## Blocks

| block | file | ports | what it does |
|---|---|---|---|
| olpf_bias | `cells/olpf_bias.spice` | VDD VSS NB PB | weak-inversion beta multiplier, Ib = n UT ln(4)/Rb, cascoded, with start-up; biases the mid-rail buffer and the follower |
| olpf_ccii | `cells/olpf_ccii.spice` | Y X ZP ZN VDD VSS NB PB | folded class-AB translinear CCII±, X stage at about 60 nA |
| olpf_ota | `cells/olpf_ota.spice` | INP INN OUTP OUTN VDD VSS NB | symmetrical dual-output OTA, Gm = ln(4)/Rb = 10 uS |
| olpf_bank | `cells/olpf_bank.spice` | TOP RET HOLDV CONN0-2 HOLD0-2 VDD VSS | the C_S bank: fixed unit plus groups of 1, 2 and 4 units of 12.6 pF |
| olpf_bank_rz | `cells/olpf_bank_rz.spice` | TOP RET HOLDV CONN0-2 HOLD0-2 VDD VSS | the C_L bank: as olpf_bank with R_z in series with every unit, whose zero cancels the loop delay |
| olpf_bank_unit | `cells/olpf_bank_unit.spice` | TOP BOT | one 12.6 pF unit of parallel MIM capacitors, with its trim |
| olpf_bank_switches | `cells/olpf_bank_switches.spice` | TOP HOLDV CONN0-2 HOLD0-2 G0-2 VDD VSS | lvt top-plate transmission gates and their drivers |
| olpf_r1 | `cells/olpf_r1.spice` | A B VSS | the untrimmed R1 string, which the conveyor's block benches load X with |
| olpf_r1_trim | `cells/olpf_r1_trim.spice` | A B TRIM0-4 WELL VDD VSS | R1 in the core, res_high_po segments with five lvt bypass switches at the VOUT end |
| olpf_r | `cells/olpf_r.spice` | A B TRIM0-4 VDD VSS | R, 447 kOhm at TRIM = 12, with five bypass switches at the VIN end |
| olpf_bias_trim | `cells/olpf_bias_trim.spice` | VDD VSS NB PB TRIM0-4 | the core's beta multiplier, whose Rb is trimmed with R and R1 |
| olpf_vmid | `cells/olpf_vmid.spice` | VMID VFB VDD VSS NB | filtered divider and five-transistor buffer, with a fast charge of the filter that the bias ends after power-up; the level above ties VFB to VMID |
| olpf_core | `cells/olpf_core.spice` | N1 VOUT VMID CONN0-2 HOLD0-2 TRIM0-4 VDD VSS NB PB | the active inductor: CCII, OTA, the trimmed R1 and the C_L bank |
| olpf_follow | `cells/olpf_follow.spice` | IN OUT FB VDD VSS NB | cascoded five-transistor follower of VOUT that holds the off groups of the C_S bank at VOUT's DC level |
| olpf_filter | `cells/olpf_analog.spice` | VIN VOUT VMID VFB FOLLOW FOLLOW_FB CONN0-2 HOLD0-2 TRIM0-4 VDD VSS | core, R, C_S bank, both biases, mid-rail buffer and follower, with both feedback inputs brought out |
| olpf_analog | `cells/olpf_analog.spice` | VIN VOUT CONN0-2 HOLD0-2 TRIM0-4 VDD VSS | olpf_filter with VFB tied to VMID and FOLLOW_FB to FOLLOW |
| olpf | `cells/olpf.spice` | VIN VOUT CODE2-0 TRIM4-0 CLK RST_N READY VDD VSS | the top, with olpf_ctrl through d_cosim and kit buffers on CONN, HOLD and the applied trim |
| olpf_ctrl | `rtl/olpf_ctrl.sv` | CLK RST_N CODE[2:0] TRIM[4:0] CONN[2:0] HOLD[2:0] TRIM_SET[4:0] READY | code and trim sequencer, break before make over two clocks |

The Python model (`model/olpf_model.py`, with its command bench `model/bench.py`) predicts the
response, noise and offset from simulations of the blocks at each corner, and `flow/run.sh` takes
olpf_ctrl through the stock OpenROAD flow on sky130hd.

## Results

Only `SIGNOFF PASS` from `signoff` is a sign-off. The tables below are `spec/table.md` of `signoff
run` in the CI run on a clean clone of commit 3d403fa. Its verdicts were SIGNOFF PASS for
`signoff/olpf_core.toml` and `signoff/olpf_crossings.toml`, and SIGNOFF OPEN for
`signoff/olpf.toml`, whose two missed rows (`stopband` and `zn_delay`) are project rows on the
pending list. Every row of the specification is met. olpf_core is simulated from its Magic
extraction (capacitance only) in every whole-IP bench, and the other cells from their schematics.
The Status column of signoff reads "on the schematic" for every analog row, also where the core is
extracted. signoff's DRC checks no antenna rules, so the core's antennas are not checked.

`signoff/pending` lists what is not met or not built: the stopband (no fast Z- path, four attempts
in the failures note), the per-group R_z trim, the trim's plan figures at fast and at two crossings,
the planted fault of a fast Z- path, the CI time, and the blocks of revision 4 that are not drawn.
The datasheet (`doc/datasheet.md`) has the corner of every code before and after trim, the
stopband, the model against the transistors, noise, rejection, start-up, the code-change step and
the logic's figures.

`signoff/olpf.toml`, at tt, slow and fast:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB corner at code 0 over the corner at code 7 (extracted core) | at least 7 | 7.9315 |  | fast | 7.9315 | 8.1995 | met on the schematic |
| largest passband gain over the 100 Hz gain, worst of the eight codes, over the input DC range | at most 1 | 0.22153 | dB | slow vin_ofs=-0.05 | 0 | 0.22153 | met on the schematic |
| supply to output rejection at 100 kHz, worst code (extracted core) | at least 40 | 44.48 | dB | fast | 44.48 | 71.808 | met on the schematic |
| supply to output rejection at 10 MHz, worst code (extracted core) | at least 40 | 52.146 | dB | fast | 52.146 | 62.562 | met on the schematic |
| stretch goal for the rejection at 10 MHz | at least 50 | 52.146 | dB | fast | 52.146 | 62.562 | met on the schematic (stretch) |
| untrimmed DC voltage across the active inductor under mismatch | at most 2.5 | 2.0978 | mV | tt, sigma of 30 samples | 2.0978 | 2.0978 | met on the schematic |
| settled supply current of the whole IP, taken from a transient | at most 40 | 10.791 | uA | tt | 10.791 | 10.791 | met on the schematic |
| largest error of the model -3 dB corner against the transistors over the eight codes | at most 10 | 0.4105 | % | fast | 0.351 | 0.4105 | met on the schematic |
| largest deviation of the -3 dB corner from 40 kHz/(code+1) over the eight codes | at most 10 | 0.74285 | % | tt | 0.16862 | 0.74285 | met on the schematic |
| whole IP with its logic from power-up: settled \|VOUT - VIN\| at DC, at both ends of the input DC range | at most 5 | 1.627 | mV | fast vin_ofs=0.05 | 0.4903 | 1.627 | met on the schematic |
| phase of VOUT/VIN at each code's -3 dB corner, printed once per code; a stable pole pair reads near -90, an unstable one near +90 | at least -135, at most -45 | -101.34 | deg | slow | -101.34 | -87.768 | met on the schematic |
| phase margin of the mid-rail buffer loop with its real load, worst code | at least 60 | 87.734 | deg | slow | 87.734 | 88.234 | met on the schematic |
| bias current within 5% of final after the supply reaches 90%, worst of a 1 us and a 1 ms ramp | at most 100 | 17.479 | us | slow | 6.5714 | 17.479 | met on the schematic |
| failures of the self-checking bench and of the reset test that fails on any unknown output | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 5.343 | ns | tt | 5.343 | 5.343 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.063 | ns | tt | 0.063 | 0.063 | met |
| codes 1 and 2 loaded through olpf_ctrl after start-up: step-response 50% times in the ratio of k, 3/2 | at most 15 | 0.55837 | % | fast vin_ofs=0.05 | 0.040952 | 0.55837 | met on the schematic |
| whole IP from a 1 us supply ramp: VOUT within 1 mV of its settled value, from the supply at 90%; plan 300 us | at most 1000 | 377.26 | us | slow vin_ofs=0.05 | 148.3 | 377.26 | met on the schematic |
| whole IP from a 1 ms supply ramp: VOUT within 1 mV of its settled value, from the supply at 90% | at most 1000 | 227.8 | us | slow ramp=0.001 | 227.8 | 227.8 | met on the schematic |
| larger VOUT excursion of the 0 to 7 and 7 to 0 changes at DC, CLK stopped after READY; plan 5 mV | at most 10 | 1.247 | mV | fast vin_ofs=0.05 | 0.0817 | 1.247 | met on the schematic |
| least \|VDS\| - 4 UT over every non-diode CCII transistor for Y = VDD/2 +/- 0.1 V | at least 100 | 118.67 | mV | slow | 118.67 | 118.67 | met on the schematic |
| systematic quiescent current of Z+ or Z- with I_X = 0, at the ends of the input DC range | at most 3 | 1.8373 | nA | fast vin_ofs=0.05 | 0.078172 | 1.8373 | met on the schematic |
| Z- current gain error, \|alpha\|, at 100 Hz | at most 2 | 0.13808 | % | slow | 0.023832 | 0.13808 | met on the schematic |
| worst switch Ron times group capacitance over TOP from 0.6 to 1.1 V | at most 0.5 | 0.29389 | us | slow | 0.039418 | 0.29389 | met on the schematic |
| worst off-switch leakage into TOP at code 0 | at most 1 | 0.017752 | nA | fast | 0.0094334 | 0.017752 | met on the schematic |
| systematic quiescent current of either OTA output, held at the ends of the input DC range | at most 3 | 0.32959 | nA | fast vin_ofs=0.05 | 0.038732 | 0.32959 | met on the schematic |
| supply to output rejection at 100 kHz, worst code, at both ends of the input DC range (extracted core) | at least 40 | 49.36 | dB | slow vin_ofs=0.05 | 49.36 | 72.215 | met on the schematic |
| VMID rejection of VDD at 100 kHz inside the whole IP, worst code | at least 32 | 35.03 | dB | fast | 35.03 | 38.842 | met on the schematic |
| phase margin of the C_S hold-level follower with its real load, codes 0 and 7 | at least 60 | 69.711 | deg | fast | 69.711 | 90.868 | met on the schematic |
| worst code of \|fc - 40 kHz / k\| / (40 kHz / k) at the TRIM picked at 27 C and 1.8 V, judged at the corner; plan 4% | at most 5 | 4.185 | % | fast | 0.743 | 4.185 | met on the schematic |
| largest passband gain over the 100 Hz gain, worst code, at the picked TRIM | at most 0.5 | 0.1837 | dB | slow | 0 | 0.1837 | met on the schematic |
| largest change of one trim switch's resistance over the input range, against the least trim step of R or R1 | at most 10 | 9.3694 | % | slow | 2.6102 | 9.3694 | met on the schematic |
| largest current out of the R or R1 string with both ends at one level, over the input range, switches open and closed | at most 1 | 0.088668 | nA | fast | 0.0192 | 0.088668 | met on the schematic |
| largest Z- phase over angular frequency, 50 to 200 kHz, against I_X | at most 0.15 | 0.6331 | us | slow | 0.6331 | 0.6331 | missed on the schematic |
| least attenuation from 20 times each code's corner up to 100 MHz, against the 100 Hz gain, printed once per code; the ideal second order gives 52 dB at 20 times the corner, which is the plan | at least 48 | 39.816 | dB | slow | 39.816 | 51.903 | missed on the schematic |

`signoff/olpf_crossings.toml`, at ss and ff with 1.62 V, -40 C and low passives, the two worst
crossings of the ranges for the supply rejection (the other crossings are in `doc/crossings.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply to output rejection at 100 kHz, worst code, over the input DC range (extracted core) | at least 40 | 42.962 | dB | slow_fast_passives vin_ofs=0.05 | 42.962 | 69.032 | met on the schematic |
| supply to output rejection at 10 MHz, worst code, over the input DC range (extracted core) | at least 40 | 51.453 | dB | slow_fast_passives vin_ofs=-0.05 | 51.453 | 60.416 | met on the schematic |
| largest passband gain over the 100 Hz gain, worst of the eight codes, over the input DC range | at most 1 | 0.23323 | dB | slow_fast_passives vin_ofs=-0.05 | 0.07752 | 0.23323 | met on the schematic |
| -3 dB corner at code 0 over the corner at code 7, over the input DC range (extracted core) | at least 7 | 8.101 |  | fast_cold_low_supply vin_ofs=0.0 | 8.101 | 8.2333 | met on the schematic |
| phase of VOUT/VIN at each code's -3 dB corner, printed once per code; a stable pole pair reads near -90, an unstable one near +90 | at least -135, at most -45 | -106.15 | deg | slow_fast_passives vin_ofs=-0.05 | -106.15 | -96.616 | met on the schematic |

`signoff/olpf_core.toml`, the drawn core alone (DRC, LVS and extraction passed, core area
816,760 um2):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase of V(N1)/I for a current into N1 at 40 kHz/(code + 1), every code, with VMID and VOUT held at VDD/2 (extracted core) | at least 85, at most 95 | 94.863 | deg | slow | 90.234 | 94.863 | met |
| capacitance at VC at code 0 less one unit (code 1 less code 0): the parasitic that the fixed unit's trim has not taken out | at least -0.1, at most 0.1 | 0.0096 | pF | tt | 0.0096 | 0.0096 | met |

## CI

`.ci/run` took 1685 s (28.1 minutes) on 8 cores on a clean clone of commit 3d403fa (set-up, layout,
the three configurations with their planted faults, and the own tests). That is over the 25 minutes
that we allow, and the pending list says so. `signoff/olpf.toml` took 784 s for its rows and 553 s
for its four planted faults. The trim bench runs two whole-IP AC sweeps one after the other at each
corner, and its planted fault reruns it at every corner, while the bus fault still reruns the whole
settle transient at every corner and input level. Memory in use on the machine peaked at 6.1 GiB
(6,252 MiB), sampled every 2 s with `free -m` against 0.41 GiB before the run, under the 12 GB
that we allow. Each AC bench steps one IP through the eight codes, so an ngspice run holds about
0.3 GB, the model bench about 0.45 GB and the OpenROAD flow of olpf_ctrl about 0.6 GB.

The last CI run, on a clean clone of commit 9fc8c2e with documents alone changed since 3d403fa, gave
the same verdicts but took 3247 s (54.1 minutes): `signoff/olpf.toml` took 1411 s for its rows and
1067 s for its faults, about twice as long as before with the same circuits and benches. The cause
is not traced. Memory in use peaked at 6,063 MiB, sampled as above, against 334 MiB before the run.

## Use

Two commands do all set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make setup response` | installs what the project uses, builds the RTL, draws the core, and runs the filter response at the typical corner on its extraction |
| `make setup test` | installs, builds, and runs the project's own tests |

A controller sets CODE and TRIM and clocks CLK (0.1 to 10 MHz) until READY is high, and may then
stop it. READY falls without a clock edge as soon as CODE or TRIM differs from what is applied, and
rises once the two-step sequence has applied it, so CLK is restarted whenever READY falls. Reset
applies code 0 and TRIM = 12 (t = 1).

TRIM scales R, R1 and the core's bias resistor by t = 0.70 + 0.025 TRIM, so every code's corner
moves by 1/t while Q holds by ratio. The production trim is the `trim` bench: the whole IP is
measured at 27 C and 1.8 V at TRIM = 12, the mean of k times the corner over codes 1 to 7 gives the
t that brings it to 40 kHz, and the nearest TRIM is taken. The datasheet gives the figures. RST_N
must be held low while the supply comes up, and after any supply loss that can upset the flops.
After its release, CLK must run until READY is high. VOUT settles within 1 mV within 400 us of
power-up at tt, slow and fast, with code 1 applied at the reset release (the settle bench). A higher
code settles more slowly, and with code 7 from power-up the 400 us is missed at tt and slow.

Other targets:

| target | what it does |
|---|---|
| `make sim BENCH=psr CORNER=slow` | one bench at one corner (`signoff sim`) |
| `make signoff` | `signoff run`, whole, on every configuration in `signoff/` |
| `make build` | compiles `rtl/olpf_ctrl.sv` for ngspice's d_cosim |
| `make datasheet` | runs `sweeps/datasheet.toml` (response, rejection, offset, supply, code change, model) and redraws every plot and generated table of the datasheet |
| `make model_offset` | the model bench at tt with 30 mismatch copies of the CCII and the OTA |
| `make sim BENCH=trim CORNER=slow` | the trim search at one corner, as the production trim runs it |
| `make logic` | the self-checking testbench and the reset test of olpf_ctrl (`signoff sim ... logic`) |
| `make flow` | olpf_ctrl through the stock OpenROAD flow, with derated slack and its supply current |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make layout` | draws olpf_core in Magic into `build/layout/olpf_core.gds` |
| `make layout_plot` | redraws `doc/plots/olpf_core_layout.png` from that GDS with KLayout |

## Tools

The project needs these tools on the machine, and `make setup` stops if one is missing:

- `signoff`, the sign-off command. It judges every row of `signoff/olpf.toml` at the typical, slow
  and fast corners, and its last line is the verdict. Only `SIGNOFF PASS` is signed off.
- ngspice 45 with XSPICE d_cosim and its Icarus shim (`ivlng.so`, `ivlng.vpi`), and Icarus Verilog
  with libvvp.
- The SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd).
- Magic, netgen and KLayout with its Python module (`$PYTHON_EXE`, else `python3`), for the layout,
  its checks and its plot.
- Yosys (with its built-in slang frontend), OpenROAD and the OpenROAD flow scripts under
  `$FLOW_HOME`, for olpf_ctrl's flow. The kit's sky130_fd_sc_hd Liberty stops at 1.95 V, so its ff
  views at 1.95 V (-40 C and 100 C) stand in for the 1.98 V top of the supply range. At ff, -40 C
  the hold slack reads 0.184 ns at 1.65 V, 0.139 ns at 1.76 V and 0.086 ns at 1.95 V, flattening as
  the supply rises, so the last 30 mV should cost about 0.01 ns (flow at commit a947cae). With TRIM
  in olpf_ctrl the worst hold slack reads 0.063 ns at 1.95 V (CI run of 3d403fa). This is an
  extrapolation, not a timing run at 1.98 V.
- Python 3 with numpy and matplotlib, which `make setup` installs with pip, or from apt where the
  system Python refuses pip, for the model and the datasheet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE, as in the block table |
| `layout/` | Magic Tcl scripts that draw olpf_core from the kit's device generators (`make layout`); the GDS is built, never committed |
| `rtl/` | olpf_ctrl, the code sequencer |
| `model/` | the Python model, its command bench and its decks |
| `flow/` | the OpenROAD flow script of olpf_ctrl, its configuration, constraints and report scripts |
| `benches/` | plain ngspice decks, one a bench |
| `signoff/` | the configurations of the IP (`olpf.toml`) and of the drawn core (`olpf_core.toml`), a copy of the locked limits, and the pending list |
| `tests/` | own tests, planted faults and test inputs |
| `doc/` | datasheet, design review, design failures, crossings of the ranges |
| `sweeps/` | the crossings and datasheet configurations, run by `make crossings` and `make datasheet` outside CI |
| `scripts/` | set-up, the datasheet generator and the layout plot |
