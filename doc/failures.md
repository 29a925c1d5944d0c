# Design failures

Each entry is a failure met while building the olpf, with its cause and the fix. Figures are from
`signoff sim` runs of the benches named, at the corner given.

## Filter

- **Code 0 unstable with the first CCII.** The whole-IP response at tt put the code 0 phase at the
  corner at +161 deg and the other corners 12 to 25% high. The first CCII had a Z+ delay of about
  1.4 us (Z+ phase -24 deg at 50 kHz) and a Z- gain of 1.2. Replacing it by an ideal CCII in a scratch
  copy put every code within 6%, so the CCII alone was at fault. Fix: the second CCII (see below).
- **The loop-delay budget of the plan was too loose.** With an ideal CCII whose Z+ copy has a single
  pole, the code 0 corner moves +8% for 0.1 us, +13% for 0.3 us and +19% for 0.5 us (response, tt).
  Near Q = 0.707 the -3 dB corner moves about 1.3% per 1% of Q, so the 0.95 us of the plan (Q = 0.85)
  misses the 10% corner row. Fix: the Z+ path and the OTA together are held near 0.1 to 0.15 us at tt.

## Bias

- **Start-up took 136 us at slow.** The start-up was released by an NB copy, and NB rose long before the
  4 pF of core gates had charged, so the loop crept up on nA. Fix: the sense copy sits on the M2 gates,
  beside a pull-up of about 0.4 of its final current.
- **Bias latched at 8 uA with the start-up on (tt, 1 us ramp).** The kick pulled PB down and overdrove
  M1, whose drop on Rb then held the M2 gates low. Fix: the kick is a follower that lifts the M2 gates
  and never touches PB.
- **A source-degenerated multiplier leaves n in gm.** With every body at VSS the loop gives
  Ib = UT ln(K)/Rb, so gm = ln(K)/(n Rb), about 6.6 uS. Fix: Rb sits between the gates of M1 and M2,
  which gives Ib = n UT ln(4)/Rb and gm = ln(4)/Rb for a pair of core units.
- **Bias current moved 25%/V with VDD.** The M2 drains sat on PB and followed VDD, and DIBL moved Ib,
  so NB rippled at -31 dB at 100 kHz and the bias alone put -44 dB of supply ripple on VOUT (fast,
  code 0). Cascoding only the PB units left 24%/V. Fix: an nfet cascode over M2 with its gate on NB,
  self-biased pfet cascodes under the PB units, and a second start-up follower that lifts NB while
  the loop is off. Ib now moves 0.4 to 1%/V and the bias path is at -65 dB.
- **Rb trimmed against a DIBL-inflated current.** With the cascodes in, Ib fell to 0.34 uA and gm to
  8.4 uS at tt. Fix: Rb shortened from 149 to 125 kOhm, which gives 0.41 uA and 10 uS.
- **pfet L of 50 and 100 um have no model.** The kit's models stop at L = 20 um. Fix: stacks of
  L = 20 um devices.

## CCII, first cut

- **Mixed-type follower.** A pfet follower driving the X-stage nfet made V_XY the nfet/pfet threshold
  gap: -56 mV at tt, +30 mV at slow and -157 mV at fast. Fix: a same-type follower and diode chain on
  each side.
- **pfet_01v8_lvt diodes at fast.** At a VSG of only 0.06 to 0.13 V, DIBL between an L = 2 um diode and
  its follower gave -14 mV of V_XY. Fix: L = 8 um in the p chain and the X-stage pfet.
- **Sink reference at the wrong VSD.** It sat at 1.4 V against the diode's 0.46 V, so the sinks ran 7%
  above the sources and V_XY was -2.8 mV. Fix: a cascode stack holds that drain at the diode voltage.
- **pfet_01v8_lvt diode of W/L = 2 at slow.** VSG was 0.63 V and the X-stage nfet lost its headroom.
  Fix: W/L of 10 to 16.
- **Z- gain of 1.2.** Uncascoded quarter-current copies ran at 1.1 to 1.4 V of VDS against 0.3 V on
  their diodes. Fix: cascoded copies in the second CCII.

## CCII, folded

- **X coupled onto ngate.** The Cgs of nfet_01v8_lvt in weak inversion (about 0.28 Cox) and 1.4 MOhm
  at ngate coupled 26% of X onto ngate, and the n half lagged 10 deg. Fix: a small X-stage nfet and
  four chain units on ngate.
- **X-stage pfet well at X.** Its 0.6 pF gate-to-well capacitance pulled pgate and the p half lagged
  12 deg. Fix: the well sits on a node that follows pgate.
- **V_XY of -2.7 mV at fast.** The lvt pfet VSG falls to 75 to 95 mV there, under 4 UT, so the diodes
  carried less than the saturated follower and X-stage pfet. Fix: cascodes put each follower's drain
  where its matched diode sits.
- **The CCII powered up dead at slow.** The pcas sink was fed from nbias, which needs pcas to be low,
  so the whole-IP settle bench came up with pcas at VDD, pbias at VSS and VOUT 270 mV off. The
  operating point had found the live state, and only the transient showed it. Fix: pcas is sunk by NB
  units, which the bias cell's own start-up brings up.
- **pbias slewed for 700 us at slow.** Ib/3 charged about 55 pF of P-unit gates. Fix: the reference
  sinks 2 Ib into twelve P units, and pbias settles within 100 us.

- **foldn followed VDD.** Its cascode gate came from pcas, so foldn moved 974 mV/V, and the DIBL of
  the X-stage nfet and the foldn capacitance put the supply on X and Z+ (CCII share -44 dB at VOUT,
  fast, code 0). Fix: foldn is held from ngate through a diode of the same density.
- **Uncascoded pbias reference.** The output conductance of the NB reference units left pbias 3 mV/V
  off VDD and moved every P unit about 5%/V. Fix: an lvt cascode biased from PB, never from pbias, so
  no dead loop returns. The CCII share fell to -64 dB.
- **First bias of that cascode too low.** A 0.42/4 diode left the NB units 56 mV of drain, in triode,
  and every current fell (r_x 416 kOhm at slow). Fix: a 0.42/60 diode in three pieces, 0.22 to 0.37 V.

## Offset across the inductor

The first cut missed the offset row (sigma at most 2.5 mV) after three attempts. A per-device sensitivity run at
tt put almost all of the Z+ imbalance in the Z+ mirrors, and for a mirror node at a fixed pole the
current sigma depends only on the device type and that pole. The Z+ delay must stay near 0.1 us for
the code 0 corner, which sets the pole.

| attempt | Z+ delay at tt | sigma(V_XY) | sigma(I_os+) | offset sigma (offset bench) |
|---|---|---|---|---|
| lvt mirrors stacked on the X stage | 1.4 us | 2.07 mV | 1.74 nA | 3.84 mV, but code 0 unstable |
| folded X stage, regular-Vt mirrors | 0.10 us | 0.90 mV | 5.47 nA | 6.6 mV |
| as above, Z+ pfet mirror twice the area | 0.11 us | 0.81 mV | 5.05 nA | 5.32 mV |

Reaching 1.7 nA at this delay would need about 12 times the mirror area, which costs about 1 us.

### With the loop delay cancelled

R_z in series with every C_L unit now cancels the delay of the Z+ copy and the OTA, so their
mirrors are sized for matching instead. A mismatch run of the CCII bench alone at tt put 6.2 nA of
the 6.3 nA Z+ sigma in the six Z+ copy mirror devices, so only they and the OTA load mirrors were
resized. The Z+ delay below is the phase of Z+ against X at 50 kHz (ccii_dc, tt), and R_z was set
each time from an inductor two-port (N1 fed by an AC current, VOUT held) until codes 0 and 7 read
90 deg at 40 kHz. The offset figures are `signoff sim signoff/olpf.toml offset --schematic
--samples 30 --corner C` with the default seed.

| attempt | Z+ and OTA mirrors | Z+ delay, OTA delay | R_z (rz_l) | offset sigma tt / slow / fast | VOUT - VIN sigma, tt |
|---|---|---|---|---|---|
| 1 | n 0.6/20, p 24/3.6, OTA p 3.5/6, n 1.9/11 | 0.46 us, 0.105 us | not tuned | not run (headroom 95.9 mV at slow) | not run |
| 2 | p 30/3, rest as 1 | 0.46 us, 0.105 us | 46 um, 0.53 us | 1.87 / 1.74 / 2.02 mV | 6.68 mV |
| 3 | OTA p 22/2, rest as 2 | 0.46 us, 0.108 us | 46 um | not rerun (CCII unchanged) | not rerun |
| 4 | p 60/1.5, rest as 3 | 0.40 us, 0.108 us | 41 um, 0.47 us | 1.98 / 1.77 / 2.17 mV | 6.93 mV |
| 4, headroom mend | as 4, n level shift and bias cascodes resized | 0.42 us, 0.108 us | 41 um | 1.94 / 1.72 / 2.14 mV | 6.92 mV |

- **Z+ p mirror at W/L 6.7 and 86 um2 (attempt 1).** The longer device has a higher threshold, so
  dp fell and xfp kept 95.9 mV of headroom at slow against 100 mV. Fix: W/L 10 (attempt 2).
- **Strongly inverted OTA load (attempt 2).** At L = 6 um the load VSG rose 55 mV at sf, 1.62 V,
  -40 C, the input cascode fell to 9 mV of VDS, the pair drain followed VDD and 36 fF of VDD reached
  INP. psr_100k read 38.7 dB there. Fix: the load at W/L 11 in weak inversion (attempt 3), 1.3 fF
  and 41.1 dB, with the same output match (14.9 nA sigma of the summed output error).
- **xfp in triode at fs, 1.62 V, -40 C.** The fold headroom there read -51 mV with the p mirror at
  L = 3 um (-40 mV before revision 2). Fix: W/L 40 at L = 1.5 um (attempt 4), +18 mV. The
  Z+ sigma rose from 2.24 to 2.35 nA in the CCII bench and the delay fell to 0.40 us.
- **The Z- copy is slow as well.** It shares dn and dp with Z+, and its 0.5 us delay puts a current
  of about tau/R1eff times the inductor voltage into VOUT, which acts as 0.5 pF of extra C_S. It
  pulled code 0 down by 2% at tt. Fix: the C_S fixed-unit trim grew from 1.1 to 1.7 pF.

Attempt 4 meets the offset row on the schematic at every corner, with 2.14 mV at fast as the worst.
VOUT - VIN reads 6.92, 6.25 and 7.44 mV sigma at tt, slow and fast, inside the 8 mV of the plan. A
lower fold current was kept in reserve and not needed.

- **CCII headroom at slow with low passives.** ccii_headroom read 92.9 mV at ss, 1.62 V, -40 C with
  low passives (`signoff sim sweeps/crossings.toml ccii_headroom --corner slow_fast_passives`). The
  bias current is 0.39 uA there against 0.29 uA with high passives, and the n level-shift diodes
  xd1 in weak inversion need about 18 mV more gate voltage for it. ngate then sat 173 mV under VDD,
  which left the P units into ngate and foldn 92.9 and 94.7 mV over 4 UT. Fix: xd1, xmn and xnk
  twice as wide, so every density of the n chain is kept and V_XY holds. The next limits were the
  reference cascode xrefc (106 mV), narrowed to W 2 so that refd sits lower, and at high passives
  the pbias diode stack under xpdc (106 mV), whose cascode was widened to W 4. The row reads 118.5 mV
  at slow (100.7 before) and 110.9 mV at slow_fast_passives. The Z+ delay rose from 0.40 to 0.42 us
  at tt, well inside the 0.2 us residual budget, so R_z was kept.

## OTA and bank

- **Cascode bias too weak.** Single long diodes at Ib gave the NMOS mirrors 0.08 V of VDS and 14 to
  27 nS of output conductance. Fix: stacked long diodes at Ib/4 with wide short cascodes, giving 0.18
  to 0.26 V and 2 to 4 nS.
- **Output current mismatch.** PMOS 4/4 and NMOS 1/4 mirrors gave 15.7 nA sigma of common-mode output
  error. Fix: larger mirrors in stronger inversion (6.6 nA), at the cost of delay.
- **OTA too slow for code 0.** The larger mirrors (PMOS 6/6, NMOS 1/16) gave 142 ns of delay at tt
  with the real bias (ota_dc). Fix: PMOS 1/1.7 and NMOS 0.7/4 mirrors, 26 ns at tt and 34 ns at slow.
  The output mismatch rose to about 45 nA sigma per output, which moves VOUT - VIN by about 19 mV
  sigma through R. No row bounds that figure, and the datasheet states it.
- **VDD reached VC through the input pair.** The PMOS diode nodes follow VDD, and the gate-drain
  capacitance of the INP device put 12 fF from VDD into VC, which alone cost 1.5 dB of supply
  rejection at fast, code 0 (39.0 dB against 40). Fix: an nfet cascode on each input-pair drain,
  its gate one NB-unit diode above the tail, so the pair's drains sit still. The OTA share fell from
  -54.7 to -80.6 dB and the row reads 40.5 dB.
- **Cascode gates on INN.** The pair kept only 0.03 to 0.09 V of VDS at slow, so its gate-drain
  capacitance grew, the delay rose to 36 ns and Gm fell up to 9%. Fix: the tail-referenced gate.
- **L = 30 um devices.** ngspice stopped with "incomplete or empty netlist", since the length is
  outside the model range. Fix: two L = 16 um devices in series.

## Drawn core

The figures below are from the extracted core (`signoff run signoff/olpf_core.toml -j 3`, then
`signoff sim signoff/olpf.toml psr --corner CORNER -j 3`). The what-if figures come from plain
ngspice on the deck of the fast psr run, code 0, with capacitors of the extracted core removed,
moved to another net or added. That deck reads 37.20 dB at 100 kHz, against 37.31 dB in the bench,
whose log grid interpolates.

- **Fixed-unit trim after the mirror resize.** With the trim of 0.35 pF, node_cap read
  cl_excess_pf = -0.122 pF at tt, outside the 0.1 pF of the cl_fixed_unit row. Fix: trim 0.23 pF in
  the cell and the layout, which reads +0.002 pF. The core VOUT parasitic reads 0.27 pF, so the C_S
  trim is 1.77 pF (1 pF load, 0.27 pF, and 0.5 pF for the Z- delay). The tt response then puts code 0
  at 40.32 kHz (0.8% high), with a tuning ratio of 8.07 and 0.015 dB of peaking.
- **Supply rejection at 100 kHz missed at fast and tt.** With the Z+ p mirrors at 60/1.5 and the OTA
  loads at 22/2, psr_100k reads 37.31 dB at fast, 39.68 dB at tt and 41.46 dB at slow (code 0 is the
  worst code everywhere). psr_10m reads 56.6, 57.9 and 58.9 dB, and vmid_rejection 35.1, 37.2 and
  38.6 dB. VDD reaches N1 through 7.0 fF, VC through 8.1 fF and VOUT through 1.8 fF.
  The wiring of the core costs about 10 dB, since the deck with every core parasitic removed reads
  47.0 dB. The loss is spread over many nets. Removing the capacitors of one net gains 1.7 dB on pbias,
  1.3 dB on tp, 1.3 dB on VC, 0.7 dB on ngate, 0.5 dB on N1 and 0.4 dB on phigh, and under 0.4 dB on
  any other net. Moving the VSS share of every net that rides on VDD to VDD, and the VDD share of the
  VSS-side and signal nets to VSS, reads only 42.4 dB, so a perfect split of the wiring leaves little
  margin. The rest is coupling between nets and the capacitance at VC itself, which moving its VSS
  share to VMID does not help (+0.08 dB).
  - Attempt 1 (layout): metal1 on VDD under every supply-side strap from its row up to the plane, and
    the plane down to the row in channels with no VSS-side net. pbias fell from 130 to 122 fF to VSS
    and tp from 22.1 to 21.7 fF, and psr_100k read 37.32 dB at fast. The VSS share of these nets is not
    in the straps, so the change was dropped.
  - Attempt 2 (what-if): decaps on bias lines. 2 pF to VDD on pcas, vcp, PB or pdrain, or to VSS on
    nbias, ncas, NB, vcn or vcas, gains at most 0.4 dB (pdrain). 5 pF from pbias to VDD gains 0.2 dB,
    since pbias already carries tens of pF of gate capacitance to VDD.
  - Attempt 3 (what-if): a decap on the Z- mirror gate. 2 pF from tp to VDD reads 39.38 dB, and with
    5 pF on pbias and 1 pF on dp 39.99 dB. The same 2 pF on tp moves the tt response to 37.3 kHz at
    code 0 (6.7% low) and the tuning ratio to 7.54, because tp sets the Z- delay, which acts as extra
    C_S. A decap on dp slows the Z+ copy that R_z is matched to. Neither was kept.
  - Attempt 4 (layout, kept): a VDD shield track beyond the last supply-side track of each channel
    and column. The outer fringe of that track had reached the substrate, which gave tp 18 of its
    22 fF to VSS. tp fell to 4 fF, pdrain to 8.6 fF and vcp to 23 fF to VSS, and psr_100k read
    38.86 dB at fast, 41.34 dB at tt and 43.22 dB at slow.
  - Attempt 5 (layout, kept): a VSS shield track under the first VSS-side track of each channel and
    column, since the row or channel beneath can be on VDD. VDD into VC fell from 9.6 to 2.5 fF (most
    of it from the channel under the C_L array) and into N1 from 7.7 to 4.1 fF. VC gained 32 fF to
    VSS, which put inductor_phase at 95.17 deg at slow, code 0. The fixed-unit R_z went from 46.7 to
    48.5 um for that parasitic, which reads 94.79 deg.
  With attempts 4 and 5, psr_100k reads 40.17 dB at fast, 42.57 dB at tt and 44.22 dB at slow, so the
  row is met with little margin at fast. pbias still carries 157 fF to VSS, mostly the fringe of the
  gate poly of its 58 long devices, and removing it would gain about 2 dB at fast.
- **Supply rejection at fast after the headroom mend, 39.78 dB.** The headroom mend below cost 0.4 dB.
  The what-if deck of the fast psr run (code 0, plain ngspice on the final extraction) reads 39.77 dB
  as it stands and 41.21 dB with the 157 fF from pbias to VSS moved to VDD. Moving the VSS share of
  phigh or pgate to VDD instead loses 3.3 and 5.8 dB, since those nets sit on the n side. A single
  generator pfet of 13/15 um, extracted alone in Magic, gives its gate 1.90 fF to the substrate
  although the whole device lies in its well, and 1.30 fF without the bottom row of gate contacts.
  - Attempt 6 (layout, dropped): the 58 pfets of 13/15 um, all on pbias, drawn with their gate
    contacted on top only and without the bottom metal1 bar. pbias fell from 157 to 136 fF to VSS
    (and from 966 to 864 fF to VDD), and psr_100k read 39.95 dB at fast
    (`signoff sim signoff/olpf.toml psr --corner fast`). The generator's ring is 0.35 um shorter
    without the bottom row, which put the top gate bar within 0.14 um of the ring's metal1 (464
    met1.2 errors in Magic). The 0.17 dB did not close the row, so the change was dropped.
  - Attempt 7 (layout and schematic, kept): the same pfets with their top contact row alone, drawn
    at the generator's shifted diffusion, and their gate via on the generator's bar inside the well,
    which is clean in DRC and LVS. pbias read 135 fF to VSS and psr_100k 39.99 dB at fast. The what-if
    deck then put 1.6 pF from pbias to VDD at +0.07 dB, and a 13/15 um pfet_01v8_lvt with its source,
    drain and body on VDD (in moderate inversion at the P unit VSG) at about the same. Four such
    decaps in the CCII, placed in the two shortest CCII rows, read 40.20 dB at fast (two read 40.09)
    and grow the core from 474,330 to 479,600 um2.
- **Code 0 under-cancelled at slow after the headroom mend.** The wider n level-shift chain of the
  CCII raised the Z+ delay, and the core two-port read 96.09 deg at slow, code 0 (limit 95), with
  92.78 at tt and 91.89 at fast. The higher codes stayed within 1.9 deg of 90. Fix: the fixed-unit
  R_z from 48.5 to 58 um (about 0.21 deg per um at code 0), which reads 94.09, 91.11 and 90.53 deg
  (`signoff run signoff/olpf_core.toml`).

## Logic and benches

- **RTL flops never reset in d_cosim.** With RST_N low from time zero and no clock during reset, the
  asynchronous reset of the RTL saw no edge, the outputs stayed unknown and READY stayed low (settle,
  tt). Gates reset on the level, so this is a simulation effect. Fix: the settle bench runs CLK across
  the reset release, as the system clock would, and the reset test asserts reset with an edge.
- **ngspice reads `$k.` as part of a variable name.** `i(v.xcase$k.xib.vsense)` failed. Fix: sense
  sources at the top level (`i(vib$k)`), and `{$k}` where a name continues after the variable.
- **A deck's `.param` is not a vector in `.control`.** The step-response levels used the step size
  parameter and the measures found nothing. Fix: the levels come from measured input levels.
- **Vectors are lost between analyses.** Each analysis opens a new plot. Fix: figures are printed
  right after their analysis, or carried in `set` variables.
- **`ln` as a parameter name.** ngspice gave "Formula() error" on `l={ln}`, since `ln` is a function.
  Fix: renamed.
- **One CLK edge counted twice in d_cosim.** The adc_bridge on the logic inputs of olpf read 0.3 VDD
  to 0.7 VDD as unknown, and Icarus takes both 0 to x and x to 1 as rising edges. olpf_ctrl then ran
  its break and its make a few ns apart, and the settle_clkstop bench of `make datasheet` (tt, commit
  28f9304) found code 7 fully applied after three CLK edges, with READY high. The settle bench had
  passed, since it only needs the code to load. Fix: both thresholds at 0.5 VDD. The same tt run then
  reads READY low, CONN at code 0 and HOLD at code 7, and the settle bench still reads a k ratio error
  of 0.19% (`signoff sim signoff/olpf.toml settle --corner tt`). With a full CLK period between break
  and make, the CI run of commit d898f45 reads 8.44% at slow (2.68% before), within the project's
  15% row, which we have not yet traced.

## Start-up, READY and the whole-IP transient

- **READY stayed high after a CODE change with CLK stopped.** READY was registered, so with code 0
  applied and CLK stopped, a change of CODE to 7 left READY high and k at 1, and a controller that
  clocks until READY is high stopped after one edge. Fix: READY is the registered flag of the sequence
  ANDed with a comparison of the CODE pins with the applied code. It falls with no clock edge and rises
  only on the edge that applies the code. The self-checking testbench now changes CODE with CLK stopped
  and runs a controller that clocks only until READY is high. The RTL before the fix fails it (2121
  failures), and this branch passes it (`bash benches/logic.sh build/runs/logic`, 22270 checks, 0
  failures).
- **The CODE to READY path has no clock.** OpenSTA added the 20 ns input and output delays of the
  ports to the path, and a bare 10 ns max delay read -32 ns of slack. Fix: the path gets a budget of
  10 ns of its own, with the port delays put back on top in flow/constraint.sdc. The path reads
  3.7 ns at ss, -40 C, 1.60 V, and the worst setup slack of the block is now this path's 6.04 ns
  (`bash flow/run.sh build/runs/flow`, this branch).
- **The planted fault reversed_code_bus.patch no longer applied with `git apply`.** Its context still
  held the two bridge thresholds of 0.3 and 0.7 VDD. Fix: the patch was made again against the
  present olpf.spice, and the patch of the logic fault against the new RTL.
- **code_through_logic read 16.74% at slow and +50 mV.** Two things overlapped. The change from code 1
  to 2 kicks VOUT by (VOUT - VMID) dC / C, about 10 mV at the ends of the input range, and code 2's
  step came 140 us later while VOUT was still recovering. The first step also came at 400 us, on the
  tail of the start-up. Fix: the settle bench applies its steps only after start-up, and gives code 2
  200 us before its step. The row reads 0.26% at slow and +50 mV and 0.18% at slow and 0 mV
  (`signoff sim signoff/olpf.toml settle --corner slow --at vin_ofs=0.05`, this branch).
- **The whole IP took about 390 us to start at slow.** Two slow parts were found. The VMID supply
  filter (1.8 MOhm on 28.8 pF) brought its tap within 1 mV only at 425 us, and the buffer then slews
  VMID at 4 Ib into about 100 pF of C_L return. Inside the CCII, pbias and then nbias are charged by
  Ib/6 units, and they are up only at about 100 us and 190 us at slow. VOUT sits near 0.1 V until the
  CCII is biased, then rings at the code 1 corner and is within 1 mV at 390 us. Fix of the first part:
  a fast charge in olpf_vmid bypasses 15 of the 16 segments of each divider string at power-up, which
  leaves 112 kOhm on the filter, and an NB stack ends it by discharging a timer capacitor once the bias
  runs. The bypasses open together on one sharp edge, because a first cut that drove them from one
  slow inverter pulled the tap 16 mV low as it opened. The tap is now within 1 mV at 79 us and VMID at
  340 us (slow, +50 mV, scratch deck from the settle run with code 1 held). The timer node first rested
  on the NB stack alone, followed VDD through its capacitor and coupled into NB through the stack's
  gates, and psr_100k fell from 40.20 to 39.68 dB at fast. A latch on ARMED alone then pulled the
  stack down in a few ns, kicked NB, and bias_startup read 78 us at slow. Fix: once the fast charge
  ends a switch parts the stack from ARMED, and only then does the last inverter latch ARMED low.
  psr_100k reads 40.20 dB and vmid_rejection 34.98 dB at fast, and bias_startup 16.7 us at slow
  (`signoff sim signoff/olpf.toml psr --corner fast` and `startup --corner slow`, this branch). At tt
  bias_startup still reads 48.5 us against 8.9 us before the latch. Traced on the tt run's deck with
  ARMED, CHARGE and the Ib copy saved: Ib is within 5% at about 24 us, and the figure comes from the
  end of the fast charge at 59.4 us, when ARMED is latched low and the Ib copy dips by more than 5%
  for under 1 us (2.6% in a rerun with a coarser time step). The dip is left in and the row, which
  counts it, is met. The second part lies in the
  CCII and is still open, so the whole-IP start-up at slow is unchanged by the fast charge (382 us
  without it, 389 us with it, from the settle bench at slow and +50 mV).
- **The planted reversed code bus was no longer caught.** Under the fault, code 1 applies the bank of
  code 4, and at slow VOUT had not settled 100 us before the first step. The settle bench then printed
  an ERROR line, which voided the whole run, so the k ratio of 60% that would have failed
  code_through_logic was never read and signoff counted no catch (CI run on a clean clone of 7e524d6).
  Fix: an unsettled start-up prints no start-up time and a plain note instead. ip_startup then fails
  for want of a value, while the code figures of the same run stay readable.
- **The bias start-up bench loaded NB and PB with one probe device.** In the IP every gate of the
  CCII, the OTA and the mid-rail buffer hangs on them, so the bench read the start-up of a lighter bias
  than the one built. Fix: each ramp starts a whole olpf_analog at code 0. settle_us at slow went from
  14.1 to 16.6 us (`signoff sim signoff/olpf.toml startup --corner slow`, this branch and its parent).

## Follower of the C_S hold level

- **Plain five-transistor follower off by up to 8 mV.** The first cut (nfet_01v8_lvt pair 4/4,
  pfet_01v8 mirror 2/8, no cascodes) read -1.9 to -2.9 mV at tt and -3.6 to -8.0 mV at slow between
  VOUT and its copy, against 1 mV. The mirror node sat 0.4 to 0.5 V below VOUT and the stage had only
  42 to 43 dB of gain, so the unequal drain voltages showed up at the input. The same mirror node
  follows VDD and feeds the input device's gate-drain capacitance into VOUT. Fix: both pair drains
  cascoded, with the cascode gate riding the tail, and the mirror cascoded with equal drains on both
  sides. The systematic error is now 0.05 to 0.12 mV over the input DC range at the three corners
  (follower block deck, schematic).
- **Regular-Vt mirror in deep strong inversion at slow.** A pfet_01v8 mirror needed 1.1 to 1.27 V of
  VSG at ss, 1.62 V, -40 C, which put the mirror node at 0.35 to 0.52 V and the input cascode at 0.06 V
  of VDS. Fix: a pfet_01v8_lvt mirror (6/6, for matching), which leaves the mirror node at 0.88 V there.
- **lvt mirror cascodes in triode.** With lvt cascodes on the mirror, the diode-side cascode sat at
  10 mV of VSD at tt and the systematic error read 0.6 mV at fast. Fix: regular-Vt cascodes under
  the same long-diode gate, which put the mirror drains 0.17 to 0.35 V below VDD on both sides.
- **Phase margin of 46 to 52 deg with no held unit.** At code 7 the follower drives only the switch
  wells, and its unity-gain frequency (4.4 to 5.7 MHz) reached the mirror pole. Fix: 1 pF of MIM at the
  output, which puts the unity-gain frequency at 0.83 to 1.55 MHz and the margin at 69.9 deg or more
  in the whole IP (`signoff sim signoff/olpf.toml follow_loop --corner tt,slow,fast`).
- **A 32 um NB device is outside the model's bins.** ngspice found no model for nfet_01v8 with
  l = 32. Fix: two l = 16 devices in series.
- **Held groups still slewing at the first code change.** The settle_step bench starts from the
  operating point, where both switches of every C_S group are open and the groups float near 0.44 V.
  After reset the follower slews 88 pF on 2 Ib, so at slow FOLLOW was still 35 mV under VOUT at
  100 us, and the 0 to 7 change there read -16 and -30 mV at vin_ofs = -50 and +50 mV. Fix: the first
  change moves to 300 us, and the bench prints FOLLOW - VOUT before it (within 0.12 mV at every
  corner). At power-up the follower needs about 200 us at slow to bring the held groups to VOUT, which
  sits inside the VMID filter's own settling time.
- **Follower stuck at zero current after power-up.** The first cascoded follower took its cascode
  gate from a copy of its own mirror current. The operating point found the working state, but the
  settle bench at slow powers up from a 1 us ramp, and there FOLLOW stayed near 0 V while VOUT rose.
  At the code 1 to 2 change at 560 us the joining group pulled VOUT from 0.87 V to 0.39 V, and the
  step-response measure of the bench found nothing. Fix: the cascode gate current copies the VCP
  branch, which depends on NB alone. FOLLOW then reaches VOUT about 170 us after VOUT has come up,
  and the same bench reads a k ratio error of 12.7% and a DC error of 0.14 mV at slow, +50 mV
  (a copy of the settle bench with FOLLOW saved, `--corner slow --at vin_ofs=0.05`).

## Supply rejection at the crossings

On the extracted core psr_100k missed at the cold crossings with low passives: 38.0 dB at ss,
1.62 V, -40 C and 39.1 dB at ff, 1.62 V, -40 C, both at code 0 (crossings note, section Rejection
and response on the extracted core). The what-if figures below come from plain ngspice on the deck
of the slow_fast_passives psr run of `make crossings`, code 0 at 100 kHz, edited as each entry says.

- **Finding the path.** A superposition run fed every VDD connection of the IP through a zero-volt
  source of its own group and gave one group at a time the AC drive. The parts add up to the whole
  (-38.00 dB), and no group dominates: the P units on pbias with their wiring, the conveyor's p
  mirrors with pcas, and the bias cell each give about -44 dB, and the rest stays under -51 dB. N1
  carries -31 dB and VC only -70 dB, and V(N1)/V(VOUT) is -0.46 - 2.2j, the ratio that a source in
  series with the inductor gives. The conveyor alone (schematic, Y, VOUT and both Z ports held, X
  loaded by olpf_r1) moves X by -47.5 dB at 1 kHz and -34.5 dB at 100 kHz, rising with frequency, so
  the main path is capacitance from VDD into the n-side level shift of the conveyor, which moves
  X against Y. Holding ngate to AC ground in that bench takes X down to -42.8 dB.
- **Attempt 8 (what-if, dropped): layout alone.** Removing every extracted capacitor of one net
  gains 1.24 dB on pbias, 0.79 dB on ngate, 0.65 dB on VC, 0.39 dB on N1 and 0.33 dB on phigh, and
  under 0.35 dB on any other of the 36 largest nets. All five nets together read 41.46 dB, so no
  layout change reaches the 43 dB of the plan.
- **Attempt 9 (what-if, dropped): bias lines and decaps.** NB or PB held quiet at their consumers
  gains 0.25 and 0.09 dB, and pbias held on VDD 1.84 dB. A decap of 5 pF from pbias to VDD gains
  0.2 dB, 2 pF from pcas to VDD loses 0.1 dB and 1 pF from dp to VDD gains 0.9 dB. 2 pF from tp to
  VDD gains 2.4 dB, but it slows the Z- copy as in attempt 3 above. None was kept.
- **Attempt 10 (kept): the fold diodes' wells and the follower cascode.** xfn and xfng had their
  wells on VDD while their sources sit on foldn and ngate, so the supply moved their thresholds and
  reached ngate through their junctions. xnk, the follower cascode, has its drain on VDD, and its
  160 um of gate-drain overlap put about 14 fF of the 24 fF from VDD into ngate. Holding those
  three devices' VDD quiet in the what-if deck read 40.21 dB. Fix: the wells of xfn and xfng on
  their sources (same density and body tie, so foldn still sits at ngate), and xnk at half its width,
  which leaves nyd about 14 mV under X. psr_100k read 39.7 dB at slow_fast_passives and 41.1 dB at
  fast_cold_low_supply (`signoff sim sweeps/crossings.toml psr --corner CORNER`, extracted core).
- **Attempt 11 (kept): xnk at a quarter width.** The conveyor bench at slow_fast_passives put X at
  -36.2 dB with xnk at 80 um and -36.7 dB at 40 um, and ccii_dc at tt, slow and fast kept V_XY
  within 0.74 mV and the Z copy errors within 0.71 nA over the input DC range. Fix: xnk at 40 um,
  nyd about 30 mV under X. The new extraction put the fixed unit's excess at +0.088 pF
  (cl_fixed_unit), so the C_L fixed-unit trim went from 0.23 to 0.32 pF, which reads -0.005 pF and
  inductor_phase at most 93.61 deg (`signoff run signoff/olpf_core.toml`, SIGNOFF PASS). psr_100k
  reads 40.1 dB at slow_fast_passives and 41.5 dB at fast_cold_low_supply, and at least 42.0 dB at
  the other crossings (crossings note). The offset row reads 2.36 mV sigma at tt on the extracted
  core (`signoff sim signoff/olpf.toml offset --corner tt --samples 30`), against 2.09 mV for commit
  5758632 in the same command. On the schematic it reads 1.94 mV with xnk at 40 um and 1.93 mV at
  80 um, as before the change, so we take the rise as a new draw of the extracted core's mismatch
  (its devices are split into fingers, and the change removes twelve of them), within the 13% that
  a sigma from 30 samples carries. This is not proven, and the row keeps only 0.14 mV.

After attempt 11 the row held at every crossing at vin_ofs = 0, but not at the input's upper end:
at +50 mV slow_fast_passives read 38.6 dB (`signoff run signoff/olpf_crossings.toml -j 2`, commit
6904d51), where Y sits higher and the n-side level shift has less room. The plan's 43 dB was not
reached at the three cold or hot low-supply crossings with low passives. At the CI corners the change
raised psr_100k from 42.57 to 44.7 dB at tt, from 44.22 to 46.3 dB at slow and from 40.20 to
42.2 dB at fast (`signoff sim signoff/olpf.toml psr --corner tt,slow,fast --at vin_ofs=0`, commit
5d569c3). What remained was the n-side level shift itself. The P units into ngate and phigh couple
VDD through their drain junctions and pbias overlap, ngate keeps 10 fF of wiring to VDD, and X
still moved by -30.5 dB at slow_fast_passives.

The entries below use the conveyor bench of the finding above at slow_fast_passives, with Y at
VDD/2 + 50 mV, where X reads -34.0 dB at 100 kHz. In that bench the four chain units and the xfng
unit into ngate, replaced by an ideal current of the same value, take X to -42.6 dB, so those
units carry most of what remains. Held at AC ground, ngate gives -44.5 dB and phigh -36.3 dB. A
cascode between those units and ngate does not fit, since ngate sits 248 mV under VDD there and
the ccii_headroom row needs 4 UT plus 100 mV across each device.

- **Attempt 12 (dropped): a short drain piece on the level-shift units.** With 248 mV across
  each unit, the top piece of a unit into ngate sat near the edge of saturation, and its channel
  charge put 8.4 fF of pbias into ngate besides its junction. Each unit into ngate and phigh got a third
  piece at its drain, sharing its gate. At 13/1 X read -37.2 dB, at 4/1 -40.2 dB, at 2/0.5
  -40.7 dB, and at 2/0.15 and 1/0.15 the piece no longer saturates (-33.6 dB). With 2/0.5 on the
  eleven units into ngate and phigh X reads -45.3 dB, and psr_100k 43.6 dB at slow_fast_passives
  and +50 mV (`signoff sim signoff/olpf_crossings.toml psr --corner slow_fast_passives --at
  vin_ofs=0.05`). The piece costs those units about 1% of their current against the others, so
  V_XY moved to -2.50 mV at fast and +50 mV (`signoff sim signoff/olpf.toml ccii_dc --corner
  tt,slow,fast`), against 0.74 mV before.
- **Attempt 13 (kept): the drain piece on every P unit.** All 29 P units of the conveyor, the
  pbias diode units included, carry the same 2/0.5 drain piece, so the unit ratios hold again.
  In the conveyor bench of attempt 12 the drain piece into ngate keeps 105 mV across it (4 UT is
  80 mV), and the long pieces stay in saturation as well. In the same ccii_dc command V_XY reads
  -0.43 to -1.71 mV (0.74 mV before), the Z copy error at most 1.84 nA (0.71 nA before, against the
  project's 3 nA) and alpha at most 0.14%, ccii_headroom 118.7 mV at slow, and offset_sigma
  2.15 mV at tt (`signoff sim signoff/olpf.toml offset --corner tt --samples 30`). The new
  extraction put cl_fixed_unit at -0.056 pF, so the C_L fixed-unit trim went from 0.32 to 0.26 pF,
  which reads +0.0055 pF and inductor_phase 90.07 to 93.28 deg (`signoff run
  signoff/olpf_core.toml`, SIGNOFF PASS). psr_100k reads at least 45.7 dB at every crossing at
  vin_ofs = 0, and 49.7, 53.3 and 46.3 dB at tt, slow and fast (`signoff sim signoff/olpf.toml psr
  response --corner tt,slow,fast --at vin_ofs=0 -j 2`, commit e8d6524). The crossings note gives
  the input ends.

## Code-to-corner trim

### Trial of the two ways

Both ways were tried on scratch copies of the response run of commit 4929c2a (extracted core) at the
two crossings that need the ends of the trim range, slow_fast_passives and fast_slow_passives of
`sweeps/crossings.toml` (`signoff sim sweeps/crossings.toml response --corner slow_fast_passives`
and the same at fast_slow_passives, then the decks rerun by ngspice with the resistor lengths
scaled). The untrimmed mean of fc times k over codes 1 to 7 read 55.20 kHz and 29.21 kHz, so t was
1.377 and 0.73. Way A scaled R, R1, Rb and every R_z by t. Way B scaled R by t, R1 by t + (t - 1)
r_x / R1 (r_x / R1 taken as 0.45) and only the OTA's Rb, with the four NB gates of the OTA moved to
a second bias. The loop delay was read from the phase of gm alpha_zp at 40 kHz against 100 Hz, and
R_z Cu from the C_L bank at 100 kHz (schematic bank, code 7), as the model's block deck reads them.
The offset is 8 mismatch samples of the same seeds, V(N1) - V(VOUT), from an operating point of the
same decks, which ran at 1.8 V because the scratch copy dropped the corner's supply.

| figure | slow_fast_passives, t = 1.377 |  |  | fast_slow_passives, t = 0.73 |  |  |
|---|---|---|---|---|---|---|
|  | untrimmed | A | B | untrimmed | A | B |
| tau (us) | 0.475 | 0.622 | 0.479 | 0.494 | 0.388 | 0.490 |
| R_z Cu (us) | 0.594 | 0.737 | 0.594 | 0.784 | 0.587 | 0.784 |
| tau - R_z Cu (us) | -0.119 | -0.115 | -0.115 | -0.290 | -0.199 | -0.294 |
| code 0 against the mean of codes 1 to 7 (%) | +1.42 | +0.57 | +1.90 | -1.85 | -1.59 | -4.63 |
| spread of codes 1 to 7 (%) | 0.70 | 0.50 | 0.13 | 0.30 | 0.25 | 1.57 |
| peaking (dB) | 0.18 | 0.17 | 0.30 | 0 | 0 | 0 |
| tuning ratio | 8.09 | 8.03 | 8.15 | 7.85 | 7.87 | 7.60 |
| offset sigma (mV) | 1.88 | 2.01 | 2.74 | 2.58 | 2.38 | 1.92 |

Way B fails at the fast end. With the conveyor left at its own speed, the corner rises by 1/t
against a fixed Z- delay and X impedance, so C_b = tau_Z- / R1eff grows by 1/t and the codes part:
at t = 0.73 fc times k runs from 37.66 kHz at code 0 to 39.67 kHz at code 7, which no single TRIM
can bring within the 5% row once the half step and the temperature drift are added. It also leaves
the residual where it was (-0.29 us) and scales the offset by t. Way A keeps every code together
(codes 1 to 7 within 0.5%, code 0 within 1.6%), scales the residual by t (inside the 0.2 us budget
at both ends) and holds the offset. Nothing else broke in either way: the bias guard held, and the
conveyor and OTA supply current of way A at t = 0.73 rose by 36% (8.6 to 11.7 uA in the block
deck, two biases included). The trim law serves, since the crossings need t from 0.73 to 1.39.
We build way A: R, R1, Rb and a per-group R_z, each trimmed by the same 5-bit law.

A third run took way A without the R_z trim (R, R1 and Rb scaled, R_z as drawn). Code 0 read
+3.54% against the mean of codes 1 to 7 at slow_fast_passives and -4.49% at fast_slow_passives
(codes 1 to 7 within 0.70% and 1.67%), and at tt with the decks of the tt response run (same
commit) -4.50% at t = 0.70 and +1.33% at t = 1.475, against -0.93% and -1.88% with R_z scaled.
Every time constant of the loop must scale by t together, so the R_z trim cannot be left out.

### R_z trim does not fit lvt switches

The per-group R_z of the C_L bank is 10.45 kOhm for the group of four. Switch Ron within 10% of it,
as the plan asks, leaves about 0.21 kOhm for each of five closed switches. A pair of lvt gates at
mid-rail reads about 17 kOhm um at slow (1 um nfet and 1 um pfet, 0.9 V, from a scratch deck of
the kit devices), so each device would be some 80 um wide, and one closed nfet of that size puts
about 100 fF of gate at VDD into VC against the 20 fF budget. Fewer trim bits only trade the size
against a coarser zero. The R_z trim is therefore not built. R, R1 and Rb are trimmed (commits
75d2338, b313d07, cea7c9d), so the branch runs way A less R_z. A resistor whose value follows the
trimmed bias current, such as a weak-inversion device near zero VDS, would track tau by itself and
needs no switch on VC.

### R1 switch nodes on the spine

The first layout of the trimmed R1 placed its switches in rows of their own below the conveyor.
Each switch node then ran to a spine column and picked up 340 fF, and the code 0 corner at tt fell
to 35.58 kHz (tuning ratio 7.22, `signoff sim signoff/olpf.toml response --corner tt --at
vin_ofs=0` on the uncommitted layout), because R1's nodes delayed the X current into VOUT. Fix:
the switches sit in one row beside the passive row and share its channel, so their nodes stay
local (33 to 52 fF). Code 0 then read 38.69 kHz, -2.71% against the mean of codes 1 to 7, where it
read -1.45% before the trim (tuning ratio 7.76 against 7.88, same command, commit cea7c9d). The
rest of that shift is the switches' own capacitance along R1, which the C_S fixed-unit trim can
take up. The shared channel also put a VDD track in the top channel, whose plane via stood 400 nm
over the VDD column's end (met2.2, met2.5); the VDD column now reaches it.

### Supply rejection through the R1 switches

With the first trimmed R1 (commit cea7c9d) psr_100k read 42.99 dB at tt against 51.00 dB before
the trim, psr_10m 46.12 dB against 59.43 dB (the 50 dB stretch missed), and psr_100k 39.53 dB at
slow_fast_passives and +50 mV, under the 40 dB row (`signoff sim signoff/olpf.toml psr --corner
tt` and `signoff sim signoff/olpf_crossings.toml psr --corner slow_fast_passives`). Static gate
levels from a quiet source on R1's switches alone, in a scratch copy of the tt deck, gave 48.20 and
54.54 dB, and the same on the switches of R made no change. An open pfet puts its whole gate on its
well, and the wells sat on VOUT, so the two open switches at TRIM = 12 coupled about 48 fF from VDD
into VOUT, and each closed 4 um nfet about 7 fF more. Fix (commit c1406c0): the wells sit on VMID
and the nfets are 1 um wide. psr_100k then read 47.86 dB and psr_10m 53.78 dB at tt and vin_ofs = 0,
and psr_100k 43.35 dB at slow_fast_passives and +50 mV (same commands with `--at vin_ofs`). The
3 dB at 100 kHz and 5.6 dB at 10 MHz still missing against the untrimmed IP are not traced yet.

## TRIM through the logic, and the trim bench

- **A flat trim law picked TRIM 0.** The first run of the trim bench came on a merge where only R
  had its trim segments and R1 and Rb were still fixed strings. The law read from R1 and Rb was
  then t = 1 at every code, every code tied, and the tie rule took TRIM 0, which shortened R alone
  to 0.7 of its value and raised Q: trimmed_corner_error_pct 26.4 and trimmed_peaking_db 1.55 at tt
  (`signoff sim signoff/olpf.toml trim --corner tt`, commit e609d76). The pick now fails on a law
  that spans less than half of the designed 0.70 to 1.475 (commit 3d08a00), so untrimmed strings
  stop the bench instead of printing a figure.
- **Fast lands over the plan.** With R, R1 and Rb trimmed (commit 5a4d0af), fast picks TRIM 23
  (t = 1.2746) at 27 C and 1.8 V, and at 85 C and 1.98 V reads trimmed_corner_error_pct 4.781,
  inside the 5% row but over the 4% plan (`signoff sim signoff/olpf.toml trim --corner fast`).
  Codes 1 to 7 land 2.9 to 3.1% low there, which is the drift of res_high_po from 27 to 85 C that
  a one-point trim cannot follow, and code 0 a further 1.9% lower (trimmed_code0_spread_pct -1.91,
  read as -0.16 us of residual delay). R_z is not trimmed (see above), and code 0 sits 1.9 to 2.7%
  under the mean of the other codes at all three CI corners. Not mended here.

## Fast Z- path and the stopband

The stopband row (least attenuation from 20 times each code's corner up to 100 MHz) reads 43.98 dB
at tt, 42.77 dB at slow and 45.08 dB at fast on the extracted core, worst at codes 2 and 3, where the
response at 20 times the corner sits 8 dB over the ideal second order (`signoff sim
signoff/olpf.toml response --corner tt`, and `--corner slow --at vin_ofs=0`, `--corner fast --at
vin_ofs=0`, commit 16da235). The Z- delay reads 0.487, 0.633 and 0.403 us at tt, slow and fast
(`signoff sim signoff/olpf.toml ccii_dc --corner tt`, then slow and fast, commit 16da235). By
C_b / C_S times N1/VIN, a C_b of 0.15 pF gives about -46 dB at code 0 (800 kHz) and -47.5 dB at
code 1 (400 kHz), and -49 dB or less from code 2 on, so the 48 dB row needs C_b near 0.1 pF, a Z- lag
of about 0.1 us, at codes 0 and 1. None of the attempts below is in the cells. Each ran on an
uncommitted copy of commit 16da235 with only the change described, attempts 2 and 3 with ccii_dc
driving Y and returning R1 to the level of ZN, as in the core.

- **Attempt 1 (dropped): X stage split in halves.** Each X-stage device was split into a half for
  the Z+ chain and a half for a fast Z- path of small mirrors, and the Z+ mirrors got two copies to
  restore unit gain. The Z- lag fell to 0.24 us at slow and the stopband on the schematic rose to
  48.5 dB at tt, but the sigma of the Z+ error grew from 1.84 to 3.19 nA over 30 samples at tt
  (`signoff sim signoff/olpf.toml ccii_dc --corner tt --at vin_ofs=0 --samples 30`), which we
  estimate puts offset_sigma near 3.3 mV (not run). The halves share I_X at a node that must stay
  fast for Z-, so their mismatch, about 2 nA at Iq, goes straight into Z+. The same holds wherever
  the current is split.
- **Attempt 2 (dropped): Z- as a transconductor on the voltage across R1.** A weak-inversion pair
  on X and ZN with one small mirror returns -(V(X) - V(ZN)) G to ZN, and Z+ keeps all of I_X. The
  lag fell to 0.215 us at slow, but alpha read -2.1, +10.4 and -11.2% at tt, slow and fast
  (`signoff sim signoff/olpf.toml ccii_dc --corner tt`, then slow and fast), because G R1 follows
  Ib R1 / T, which moves from 963 to 1117 nA kOhm / K over the corners.
- **Attempt 3 (dropped): the chain with the transconductor added through a fast and a slow path.**
  The mirror chain to ZN stays and sets the DC gain. The pair adds -G (V(X) - V(ZN)) through one
  small mirror and takes it out again through slow mirrors, so it acts only above the chain's lag.
  With 60/1.5 slow mirrors the lag read 0.097, 0.151 and 0.062 us at tt, slow and fast, but the
  DC gains of the two paths differ through the pair's drain voltages, and alpha read 2.4% at tt and
  4.1% at fast. Lvt cascodes on the pair held alpha within 1.1% (lag 0.112, 0.178 and 0.071 us, or
  0.084, 0.143 and 0.089 us with 72/1.8 slow mirrors), but left 40 mV across the pair at slow, and
  ccii_headroom fell to -52 mV (`signoff sim signoff/olpf.toml ccii_headroom --corner slow`). With
  cascodes the sigma of the Z- error rose from 4.88 to 8.09 nA at tt over 30 samples, which we
  estimate at about 9.0 mV of VOUT - VIN (not run). Drawn (DRC and LVS clean), the version without
  cascodes read 55.1 dB at code 0 against 49.3 dB today, and 44.0 and 44.8 dB at codes 2 and 3
  against 44.1 and 44.0 dB, at tt; the version with cascodes and 72/1.8 read 54.2 and 41.7 dB
  there (`signoff sim signoff/olpf.toml response --corner tt`). So on the extraction the stopband
  at codes 2 and 3 is not set by the Z- lag. On the schematic, which reads 35.3 dB today, the
  version with cascodes reached 46.9 dB at code 0 and at least 49.6 dB at codes 1 to 4
  (`signoff sim signoff/olpf.toml response --corner tt --at vin_ofs=0 --schematic`).

### What holds the stopband at codes 2 and 3

We separated the mechanisms with what-if runs on scratch copies of the tt response deck of commit
a078289 (`signoff sim signoff/olpf.toml response --corner tt --at vin_ofs=0`, then the deck rerun
in ngspice with one change at a time and codes 2 and 3, later 0 to 7). None of these changes is in
the cells.

- **Current sensors.** With 0 V sources between VOUT and each of Z-, R1 and the OTA, at code 3 and
  200 kHz the part of the R1 current that Z- does not take back is 43% of it (-125.1 dB of A/V),
  7 dB over the OTA current into VOUT (-132.5 dB). At 100 kHz the residual and the OTA current partly
  cancel (-131.6 and -129.0 dB sum to -138.1 dB), which is why the response rises from 100 to
  200 kHz and falls at only about 20 dB/decade above it.
- **Ideal Z-.** The conveyor's Z- detached and held, and VOUT given an exact copy of the current
  that R1 delivers there: 49.15 and 49.22 dB at codes 2 and 3 against 44.50 and 43.98 dB in the same
  deck, and 57.80 and 51.50 dB at codes 0 and 1. The same copy through a first-order lag reads 42.36
  and 43.41 dB at 0.37 us, 48.60 and 50.19 dB at 0.2 us, and 54.54 and 56.63 dB at 0.1 us. A copy
  with no lag and a gain of 0.95 reads 48.20 and 48.27 dB. So on the extraction the floor at codes
  2 and 3 is the R1 current that Z- returns late, as a lag of about 0.35 us, and nothing else
  comes near it. Because the ideal copy lifts codes 2 and 3 to 49.2 dB, we did not run R_z
  shorted, the CONN Ron scaled or the follower held.
- **Node X.** Z- conveys every current that leaves X, not only the R1 current. A capacitor C_x from
  X to VSS is conveyed with I_X, so Z- also takes s C_x V(X) out of VOUT. With C_x = tau/R1eff
  this cancels the capacitance tau/R1eff that the lag leaves from N1 to VOUT to first order, and
  leaves the same capacitance from VOUT to ground, where the C_S trim already counts it. The
  extracted X carries about 0.24 pF of wiring, and an ideal 0.15, 0.30 or 0.45 pF more reads 47.50, 48.98 or
  48.79 dB at code 2 and 47.41, 50.70 or 50.33 dB at code 3. The schematic has no capacitance at
  X, which is the main reason it reads worse than the extraction. On the schematic of the same
  commit, 0.41 pF at X lifts the worst code from 35.25 to 42.91 dB, and the ideal Z- copy lifts it
  to 46.14 dB against 51.50 dB on the extraction, so other parasitics count there as well, which
  we did not separate (`signoff sim signoff/olpf.toml response --corner tt --at vin_ofs=0
  --schematic`, then the deck rerun with the change).
- **N1 above VIN.** N1 stands 2.2 dB over VIN at 200 kHz at codes 2 and 3. The admittance into N1,
  read from V(VIN) and V(N1) across the 447 kOhm input resistor, has a real part of -0.12 uS at
  95 kHz and -0.66 uS at 240 kHz (code 3, extraction), against 2.24 uS for the input resistor. This
  negative conductance caps the ideal-Z- figure at codes 2 and 3 near 49 dB. We did not separate
  its source inside the conveyor's input stage.

### Attempt 4: a gate capacitor on X (partly met)

The conveyor gets xcx, an nfet_01v8_lvt of 7/7 with its gate on X and drain, source and body on
VSS, about 0.4 pF with its gate at mid-rail. It is a MOS gate like the pbias decaps, because the
block's layout table draws transistors only. It changes no DC level. Drawn (DRC and LVS clean,
`signoff run signoff/olpf_core.toml --only drc,lvs`), the stopband reads, codes 0 to 7:

| corner | before (a078289) | with xcx (24bec17) |
|---|---|---|
| tt | 49.29 45.74 44.09 43.98 45.47 46.75 47.84 48.81 | 50.82 47.00 48.84 50.44 51.81 52.93 53.89 54.69 |
| slow | 48.26 43.45 43.89 42.77 44.20 45.53 46.67 47.67 | 49.50 44.81 47.07 48.97 50.56 51.91 53.09 54.11 |
| fast | 50.30 46.72 45.91 45.08 46.39 47.56 48.56 49.46 | 52.03 47.44 48.89 50.20 51.38 52.27 53.09 52.58 |

(`signoff sim signoff/olpf.toml response --corner tt --at vin_ofs=0`, and slow and fast, at each
commit.) Codes 2 to 7 now meet 48 dB at tt and fast, and codes 3 to 7 at slow. Code 1 still misses
at every corner (47.00, 44.81 and 47.44 dB), and code 2 at slow (47.07 dB). At code 1 the limit is
a bump near 460 kHz. There the residual stays near -126 dB of A/V from 260 to 550 kHz while Z-
returns 4 dB more than the R1 current, since C_x cancels the lag only to first order. Code 1 moves
by 0.5 dB at most for C_x from 0.15 to 0.45 pF, so a larger capacitor does not help it. It needs a
shorter Z- lag: the ideal copy lagged by 0.1 us reads 57.66 dB there. A shorter lag at tn alone
(xu2 and xznn at 0.5/5 a finger, a what-if on the extraction of 24bec17) reads 46.63 dB at code 1
and loses 0.7 and 1.0 dB at codes 2 and 3, because the same C_x then over-compensates.

The other rows at 24bec17 (corner_accuracy is judged at tt alone):

| row | tt | slow | fast |
|---|---|---|---|
| peaking | 0.068 dB | 0.258 dB | 0.011 dB |
| corner_accuracy | 1.47% | 18.30% (18.36% before) | 23.79% (23.65% before) |
| tuning_ratio | 7.89 | 8.04 | 7.82 |
| inductor_stability | -92.28 deg | -99.61 deg | -87.46 deg |
| psr_100k | 50.95 dB | 54.12 dB | 47.82 dB |
| inductor_phase | 87.23 deg | 89.31 deg | 86.96 deg |
| ccii_headroom | | 118.7 mV | |
| ccii_copy_error, ccii_tracking | 1.06 nA, 0.052% | 0.33 nA, 0.138% | 1.84 nA, 0.024% |

psr_100k reads 45.61 dB at slow_fast_passives and 47.79 dB at fast_cold_low_supply over the input
range (`signoff sim signoff/olpf_crossings.toml psr --corner slow_fast_passives`, and
fast_cold_low_supply). At those two crossings and mid-input, peaking reads 0.294 and 0.189 dB,
tuning_ratio 8.07 and 7.96, and inductor_stability -103.19 and -99.27 deg (`signoff sim
signoff/olpf_crossings.toml response --corner slow_fast_passives --at vin_ofs=0`, and
fast_cold_low_supply). The extracted coupling from VDD is 0.65 fF into X (0.14 fF before), and
4.07, 1.75 and 2.56 fF into N1, VOUT and VC, unchanged. The C_x current is conveyed to Z+ as well,
which we estimate leads the inductor current by C_x R1eff, about 6 degrees at 40 kHz. The
inductor_phase figures in the table come from `signoff sim signoff/olpf_core.toml core_inductor
--corner tt` (and slow and fast), which we did not rerun on the commit before. model_corner reads
0.373% at tt (`signoff sim signoff/olpf.toml model --corner tt`). The ccii_dc bench holds Y and forces the current into X, so there xcx takes part of
that current and zn_delay reads 0.574, 0.741 and 0.475 us at tt, slow and fast, against 0.487, 0.633
and 0.403 us before (`signoff sim signoff/olpf.toml ccii_dc --corner tt`, and slow and fast). That figure no longer stands
for the lag in the core. Over 30 mismatch samples at tt, offset_sigma reads 2.14 mV and the sigma
of VOUT - VIN 7.34 mV (`signoff sim signoff/olpf.toml offset --corner tt --samples 30`). The
settle and start-up benches were not run, nor offset at slow and fast.

### The stopband with the trimmed R1 and bias

Joined with the trim, the stopband lost 3 to 5 dB at codes 1 to 4 at tt: 50.85, 42.31, 43.62,
45.27 and 46.65 dB at codes 0 to 4, against 50.82, 47.00, 48.84, 50.44 and 51.81 dB with the
conveyor alone (`signoff sim signoff/olpf.toml response --corner tt --at vin_ofs=0`, commit aef1238
against 24bec17). Without xcx the joined IP reads 49.63, 41.43, 40.46, 41.20 and 42.81 dB (commit
172d79a with the stopband measure), against 49.29, 45.74, 44.09, 43.98 and 45.47 dB on the untrimmed
IP, so the loss comes with the trim and not with xcx. xcx of 3/3, 5/5, 6/6 and 9/9 read 41.36,
41.97, 42.14 and 42.48 dB at the worst code (code 1 every time), against 42.29 dB at 7/7, so the
capacitor was left as it was. The trim changes R1 into a string with switch nodes at its VOUT end,
R into a string with switches at its VIN end, and the core's bias into a second beta multiplier.
Which of them costs the stopband is not traced.

### C_S fixed-unit trim taken again

With the trimmed R1 and xcx, code 0 sat 1.95% under twice code 1 at tt, and corner_accuracy read
2.93% (commit aef1238). The fixed unit of every code is the same, so its trim moves every code,
code 0 the most. The C_S trim went from 1.81 to 2.30 pF. Code 0 then reads 40.25 kHz against
twice code 1 at 40.34 kHz, corner_accuracy 0.86%, tuning_ratio 8.03 and peaking 0.10 dB
(`signoff sim signoff/olpf.toml response --corner tt --at vin_ofs=0`, commit d5993ae). The C_L
fixed unit reads cl_excess +0.0097 pF and inductor_phase stays inside its row (`signoff run
signoff/olpf_core.toml --only spec`, commit 550a8f6).

### Hazards of the trim, shown by runs

- Headroom at the slow part's pick: ccii_headroom reads 112.7 mV at slow with the conveyor biased
  from olpf_bias_trim at TRIM 4 (t = 0.80, the slow corner's pick), against 118.7 mV at t = 1 (a
  scratch copy of `benches/ccii_headroom.sp` with that bias, `signoff sim signoff/olpf.toml
  ccii_headroom --corner slow`, commit a43ad57). The row's own bench keeps the untrimmed bias.
- Supply current at the smallest t: 13.77 uA at tt and TRIM 0 (`signoff sim signoff/olpf.toml supply
  --corner tt --at trim=0`, commit c1406c0), inside the plan's 15 uA.
- Tuning ratio at any trim: 7.43 at TRIM 0 and 8.08 at TRIM 31 at tt (commit c1406c0), under the
  plan's 7.5 at TRIM 0, because R_z is not trimmed. It is on the pending list.

### The gate capacitor on X taken out again

In the CI run on a clean clone of commit 0e5bf64, with xcx and the trimmed R1 and bias, the
specification's offset row missed: offset_sigma read 2.663 mV over its 30 samples against 2.5 mV.
The same netlist read 2.477 mV over 60 samples (`signoff sim signoff/olpf.toml offset --corner tt
--samples 60`, commit 0e5bf64), which puts samples 31 to 60 near 2.28 mV on their own. Without xcx
and otherwise the same it read 2.098 mV over 30 samples (same command with `--samples 30`, on a
scratch copy of 0e5bf64 with xcx removed), as the trim's own run did at commit c1406c0. xcx carries
no DC current, so the rise is more likely a new draw of the mismatch, since every added device
moves the draw of the devices after it, than a physical effect. That was not proven, and the row
is the specification's, so xcx is out of the cells and the layout again. The stopband then reads
as in the joined IP without xcx above. The real cure is margin in the offset itself: over the
recorded runs the row read between 2.09 and 2.66 mV on the same design family, so a 30-sample
figure sits within about 0.4 mV of its limit. The Z+ mirrors set most of it (the conveyor bench
reads 1.67 nA sigma of Z+ error and 0.58 mV of V_XY over 30 samples at tt, `signoff sim
signoff/olpf.toml ccii_dc --corner tt --at vin_ofs=0 --samples 30`, commit 0e5bf64), and their
area is bounded by the loop delay that R_z cancels.
