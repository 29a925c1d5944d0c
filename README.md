# olpf

olpf is the offset-cancellation low-pass filter of a SKY130 optical-receiver limiting amplifier. It is
a second-order RLC low-pass whose series inductor is a floating active inductor: a class-AB CCII± and
a dual-output OTA around a switched MIM bank, L = C_L R1eff / gm. A 3-bit code sets k = code + 1 units
in both the inductor's capacitor bank and the shunt bank, so the -3 dB corner steps from 40 kHz
(code 0) to 5 kHz (code 7) while Q stays at 0.707. No capacitor is external.

```
                 olpf_analog
        +-----------------------------------------------------------+
 VIN ---+--[R 447k]--+ N1                                    VOUT +---+--- VOUT (1 pF load)
        |            |   +-----------------------------------+   |   |
        |            +---| Y   olpf_ccii   X --[R1 0.71M]--  |---+   |
        |            |   |     ZP -> VC          ZN -> VOUT  |   |   |
        |            +---| OUTN  olpf_ota  OUTP ------------ |---+   |
        |                |  INP = VC    INN = VMID           |       |
        |                |  C_L bank (olpf_bank, RET = VMID) |       |
        |                +------------ olpf_core ------------+       |
        |                                        C_S bank (olpf_bank, RET = VSS)
        |   olpf_bias (NB, PB)    olpf_vmid (VMID)                    |
        +-----------------------------------------------------------+
 CODE[2:0], CLK, RST_N --> olpf_ctrl (RTL) --> CONN[2:0], HOLD[2:0] of both banks, READY
```

## Results

Only `SIGNOFF PASS` from `signoff` is a sign-off. The table below is copied from `spec/table.md` of
the run named under it. Every figure there comes from the schematic (transistors and the kit's
resistors and capacitors, with estimated wire loads); nothing is extracted yet and the Python model is
not built. Rows still open stand in `signoff/pending` with their reasons.

RESULTS_TABLE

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
| `doc/` | design review, design failures |
