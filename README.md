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

 olpf_bias (NB, PB) and olpf_vmid (VMID) feed the core and the banks.
 CODE[2:0], CLK, RST_N --> olpf_ctrl --> CONN[2:0], HOLD[2:0] of both banks, READY
```

## Blocks

| block | file | ports | what it does |
|---|---|---|---|
| olpf_bias | `cells/olpf_bias.spice` | VDD VSS NB PB | weak-inversion beta multiplier, Ib = n UT ln(4)/Rb, cascoded, with start-up |
| olpf_ccii | `cells/olpf_ccii.spice` | Y X ZP ZN VDD VSS NB PB | folded class-AB translinear CCII±, X stage at about 60 nA |
| olpf_ota | `cells/olpf_ota.spice` | INP INN OUTP OUTN VDD VSS NB | symmetrical dual-output OTA, Gm = ln(4)/Rb = 10 uS |
| olpf_bank | `cells/olpf_bank.spice` | TOP RET HOLDV CONN0-2 HOLD0-2 VDD VSS | fixed unit plus groups of 1, 2 and 4 units of 12.6 pF, lvt top-plate switches |
| olpf_vmid | `cells/olpf_vmid.spice` | VMID VFB VDD VSS NB | filtered divider and five-transistor buffer; the level above ties VFB to VMID |
| olpf_core | `cells/olpf_core.spice` | N1 VOUT VMID CONN0-2 HOLD0-2 VDD VSS NB PB | the active inductor: CCII, OTA, R1 and the C_L bank |
| olpf_analog | `cells/olpf_analog.spice` | VIN VOUT CONN0-2 HOLD0-2 VDD VSS | core, R, C_S bank, bias and mid-rail |
| olpf | `cells/olpf.spice` | VIN VOUT CODE2-0 CLK RST_N READY VDD VSS | the top, with olpf_ctrl through d_cosim and kit buffers on CONN and HOLD |
| olpf_ctrl | `rtl/olpf_ctrl.sv` | CLK RST_N CODE[2:0] CONN[2:0] HOLD[2:0] READY | code sequencer, break before make over two clocks |

## Results

Only `SIGNOFF PASS` from `signoff` is a sign-off. The table below is `spec/table.md` of
`signoff run signoff/olpf.toml` on the cells of commit c9b64a9, whose last line was SIGNOFF OPEN.
Every figure comes from the schematic (transistors and the kit's resistors and capacitors, with
estimated wire loads). Nothing is extracted yet, and the Python model, the logic bench and the logic
flow are not built. Rows still open stand in `signoff/pending` with their reasons. The datasheet
(`doc/datasheet.md`) has the corner of every code at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB corner at code 0 over the corner at code 7 (extracted core) | at least 7 | 8.0183 |  | fast | 8.0183 | 8.2689 | met on the schematic |
| largest passband gain over the 100 Hz gain, worst of the eight codes, over the input DC range | at most 1 | 0.073403 | dB | slow vin_ofs=-0.05 | 0 | 0.073403 | met on the schematic |
| supply to output rejection at 100 kHz, worst code (extracted core) | at least 40 | 40.481 | dB | fast | 40.481 | 66.18 | met on the schematic |
| supply to output rejection at 10 MHz, worst code (extracted core) | at least 40 | 54 | dB | slow | 54 | 65.8 | met on the schematic |
| stretch goal for the rejection at 10 MHz | at least 50 | 54 | dB | slow | 54 | 65.8 | met on the schematic (stretch) |
| untrimmed DC voltage across the active inductor under mismatch | at most 2.5 | 5.444 | mV | tt, sigma of 30 samples | 5.444 | 5.444 | missed on the schematic |
| settled supply current of the whole IP, taken from a transient | at most 40 | 8.6671 | uA | tt | 8.6671 | 8.6671 | met on the schematic |
| largest error of the model -3 dB corner against the transistors over the eight codes | at most 10 |  | % |  |  |  | not measured |
| largest deviation of the -3 dB corner from 40 kHz/(code+1) over the eight codes | at most 10 | 1.3388 | % | tt | 0.0026 | 1.3388 | met on the schematic |
| whole IP with its logic from power-up: settled \|VOUT - VIN\| at DC, at both ends of the input DC range | at most 5 | 0.618 | mV | fast vin_ofs=0.05 | 0.1155 | 0.618 | met on the schematic |
| phase of VOUT/VIN at each code's -3 dB corner, printed once per code; a stable pole pair reads near -90, an unstable one near +90 | at least -135, at most -45 | -98.741 | deg | slow | -98.741 | -84.644 | met on the schematic |
| phase margin of the mid-rail buffer loop with its real load, worst code | at least 60 | 85.941 | deg | fast | 85.941 | 92.934 | met on the schematic |
| bias current within 5% of final after the supply reaches 90%, worst of a 1 us and a 1 ms ramp | at most 100 | 14.113 | us | slow | 5.7652 | 14.113 | met on the schematic |
| failures of the self-checking bench and of the reset test that fails on any unknown output | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| codes 1 and 2 loaded through olpf_ctrl: step-response 50% times in the ratio of k, 3/2 | at most 15 | 0.40126 | % | slow | 0.081385 | 0.40126 | met on the schematic |
| least \|VDS\| - 4 UT over every non-diode CCII transistor for Y = VDD/2 +/- 0.1 V | at least 100 | 100.73 | mV | slow | 100.73 | 100.73 | met on the schematic |
| systematic quiescent current of Z+ or Z- with I_X = 0, at the ends of the input DC range | at most 3 | 0.85357 | nA | fast vin_ofs=0.05 | 0.16293 | 0.85357 | met on the schematic |
| Z- current gain error, \|alpha\|, at 100 Hz | at most 2 | 0.36844 | % | slow | 0.18102 | 0.36844 | met on the schematic |
| worst switch Ron times group capacitance over TOP from 0.6 to 1.1 V | at most 0.5 | 0.29389 | us | slow | 0.039418 | 0.29389 | met on the schematic |
| worst off-switch leakage into TOP at code 0 | at most 1 | 0.017752 | nA | fast | 0.0094334 | 0.017752 | met on the schematic |
| systematic quiescent current of either OTA output, held at the ends of the input DC range | at most 3 | 0.4258 | nA | fast vin_ofs=0.05 | 0.031944 | 0.4258 | met on the schematic |
| VMID rejection of VDD at 100 kHz inside the whole IP, worst code | at least 32 | 34.562 | dB | fast | 34.562 | 51.177 | met on the schematic |


## Use

Two commands do all set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make setup response` | installs what the project uses, builds the RTL, and runs the filter response at the typical corner |
| `make setup test` | installs, builds, and runs the project's own tests |

Other targets:

| target | what it does |
|---|---|
| `make sim BENCH=psr CORNER=slow` | one bench at one corner (`signoff sim`) |
| `make signoff` | `signoff run`, whole, on every configuration in `signoff/` |
| `make build` | compiles `rtl/olpf_ctrl.sv` for ngspice's d_cosim |
| `make datasheet` | runs the response at tt and redraws `doc/plots/response_tt.png` |
| `make crossings` | each block's shortest bench at the crossings of the ranges |

## Tools

The project needs these tools on the machine, and `make setup` stops if one is missing:

- `signoff`, the sign-off command. It judges every row of `signoff/olpf.toml` at the typical, slow
  and fast corners, and its last line is the verdict. Only `SIGNOFF PASS` is signed off.
- ngspice 45 with XSPICE d_cosim and its Icarus shim (`ivlng.so`, `ivlng.vpi`), and Icarus Verilog
  with libvvp.
- The SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd).

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE: olpf_bias, olpf_ccii, olpf_ota, olpf_bank, olpf_vmid, olpf_core, olpf_analog and the top olpf |
| `rtl/` | olpf_ctrl, the code sequencer |
| `benches/` | plain ngspice decks, one a bench |
| `signoff/` | the configuration, a copy of the locked limits, and the pending list |
| `tests/` | own tests, planted faults and test inputs |
| `doc/` | datasheet, design review, design failures, crossings of the ranges |
| `sweeps/` | the crossings configuration, run by `make crossings` outside CI |
| `scripts/` | set-up and the datasheet plot |
