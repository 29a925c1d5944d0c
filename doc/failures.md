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
- **L = 30 um devices.** ngspice stopped with "incomplete or empty netlist", since the length is
  outside the model range. Fix: two L = 16 um devices in series.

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
