# olpf model

The model predicts the small-signal response, the output noise and the DC offset of olpf from simulations of its blocks at one corner. It is a nodal network of VIN, N1, VC and VOUT in which every block enters as its port admittances, as ngspice measures them with the other ports held. With ideal blocks the network reduces to the closed form of the plan, H(s) = 1 / (s^2 L C_S + s R C_S + 1) with L = C_L R1eff / (alpha gm), which `olpf_model.py` also carries with the loop delay, the R_z zero and the Z- loss.

The command bench `model` (`python3 model/bench.py`) runs the block decks at the corner that signoff sets, predicts the -3 dB corner of every code, then runs the whole IP through the codes at the same corner and prints the largest difference as `corner_error_pct`. Nothing from the whole-IP run enters the model.

## Blocks

| block | held ports | enters the network as |
|---|---|---|
| R, the res_high_po chain of olpf_filter | VIN, N1 | two-port admittance between VIN and N1 |
| olpf_ccii with olpf_r1 on X | Y, ZP and the far end of R1 (ZN with it) | port admittances on N1, VC and VOUT, short-circuit noise at ZP and VOUT |
| olpf_ota | INP, OUTP, OUTN, with INN on VMID | port admittances on VC, VOUT and N1, short-circuit noise at OUTP and OUTN |
| olpf_bank_rz (C_L) as instanced in olpf_core | TOP, with RET and HOLDV on VMID | admittance at VC for each code |
| olpf_bank (C_S) as instanced in olpf_analog | TOP, with HOLDV on VMID | admittance at VOUT for each code |

The bench reads the capacitors of the extracted olpf_core from `$SIGNOFF_NETLIST` and places each one by net name. A capacitor between two of N1, VC and VOUT goes into the network, and one from those nodes to a supply or bias net goes to ground there. A capacitor on a net inside the conveyor, R1, the OTA or the C_L bank is added to that block's deck at the matching schematic node, so the block admittances carry it. Magic names only two of the eight unit tops of the C_L bank, and the others are found through the R_z that joins them to their group. Other unnamed nets, such as the joints of split devices, are taken as AC ground.

The network treats VMID as AC ground and drives VIN through the 1 kOhm source of the benches, with the 1 pF load on VOUT.

## Figures

| figure | meaning |
|---|---|
| `corner_error_pct` | largest \|f_model - f_transistors\| / f_transistors over the eight codes |
| `model_fcK_hz`, `transistor_fcK_hz`, `corner_error_codeK_pct` | -3 dB corner of code K from the model and from the whole IP, and their signed difference |
| `model_tuning_ratio` | model corner of code 0 over that of code 7 |
| `model_r_kohm`, `model_r1_kohm`, `model_rx_kohm`, `model_r1eff_kohm`, `model_gm_us`, `model_alpha_zp`, `model_alpha_zn` | block parameters at 100 Hz |
| `model_tau_us` | loop delay, from the phase of gm alpha_zp at 40 kHz |
| `ideal_f0_codeK_hz`, `ideal_q` | f0 and Q of the ideal filter with these parameters and the bank capacitances, codes 0 and 7 |
| `closed_form_fcK_hz`, `model_clK_pf`, `model_csK_pf`, `model_rz_cuK_us` | the closed form with the loop delay, the R_z zero and the Z- loss, codes 0 and 7 |
| `r1_noise_ratio` | .noise of R1 over 4 k T R1, which must be near 1 before any noise figure is trusted |
| `noise_codeK_1k_{model,transistors}_nv_rthz`, `noise_codeK_rms_{model,transistors}_uv` | output noise density at 1 kHz and its integral from 1 Hz to 1 MHz, codes 0 and 7, tt only |
| `model_offset_mv`, `model_vout_vin_mv` | sigma of V(N1) - V(VOUT) and of VOUT - VIN, only with `offset_samples` set |
| `closed_form_offset_mv`, `closed_form_vout_vin_mv` | the same from the plan's sum of independent terms |

Each run also leaves two sets of curves in its folder:

- `model_response_codeK.dat` holds `frequency gain_db phase_deg` from 1 Hz to 100 MHz, 50 points per decade, for every code.
- `noise_code0.dat` and `noise_code7.dat` hold `frequency model_v_rthz transistors_v_rthz` in V/rtHz from 1 Hz to 1 MHz, 20 points per decade, at tt only.

## Noise

Both noise figures are small-signal .noise results. The model takes the thermal noise of R, of the source and of both banks from their admittances (4 k T Re Y). The conveyor and the OTA enter as short-circuit noise currents at their held ports, each pair read together as a sum so that the real part of their cross spectrum is kept. The conveyor's currents carry R1, r_x, the follower and the Z copies, and the C_L bank's carry R_z, which the OTA sees at VC. The VMID buffer and any noise shared through one bias are left out, because each block deck has its own bias.

## Offset

`make model_offset` runs the bench at tt with `--at offset_samples=30`. Thirty copies of the conveyor with R1, the OTA and the bias are simulated with the kit's mismatch switched on, every port held at its quiescent voltage, six copies to a deck with a fixed seed for each deck. Their error currents drive the network at its lowest frequency, where the integrator sets VC. This covers V_XY, the Z+ and Z- copies and both OTA outputs, with the OTA input offset integrated away. It leaves out switch leakage and the VMID buffer, and it uses the schematic blocks, since the extraction adds capacitance only. The decks add about two minutes at tt, so CI runs the bench without them.
