# olpf datasheet

olpf is a second-order low-pass filter for the offset loop of a SKY130 limiting amplifier. Its
series inductor is active (a class-AB CCII± and a dual-output OTA around a switched MIM bank), and a
3-bit code sets the corner from 40 kHz to 5 kHz at Q = 0.707 with no external part. R_z in series
with every unit of the inductor's bank puts a zero at 1/(2 pi R_z Cu), which cancels the delay of
the Z+ copy and the OTA, so their mirrors are sized for matching.

The core (CCII, OTA, R1 and the C_L bank with its R_z) is drawn, and every whole-IP figure below
simulates its Magic extraction (capacitance only) with the other cells as schematics. Unless a line
says otherwise, the figures come from `signoff run signoff/olpf.toml` in the CI run on a clean clone
of commit e7d32b0, whose verdict was SIGNOFF OPEN (psr_100k at fast and the parts not built yet are open). The rows still open are listed in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| VIN | input | from the amplifier output, DC at VDD/2 +/- 50 mV, up to 100 mVpp in band, 1 kOhm source |
| VOUT | output | filter output, 1 pF load, no DC load |
| CODE[2:0] | input | corner code, k = CODE + 1 |
| CLK | input | 0.1 to 10 MHz while a code is applied; may stop once READY is high |
| RST_N | input | asynchronous reset, active low, gives code 0 |
| READY | output | high when the code on CODE is applied |

After a reset release or a code change, CLK must give five rising edges before the new corner holds.

## Corner against code

-3 dB corner in kHz, with the input DC at VDD/2.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| nominal, 40 kHz / (code + 1) | 40.0 | 20.0 | 13.33 | 10.0 | 8.0 | 6.67 | 5.71 | 5.0 |
| tt, 1.8 V, 27 C | 39.42 | 19.93 | 13.31 | 9.99 | 7.99 | 6.66 | 5.71 | 5.00 |
| slow (ss, 1.62 V, -40 C, passives high) | 33.13 | 16.36 | 10.92 | 8.20 | 6.56 | 5.47 | 4.69 | 4.11 |
| fast (ff, 1.98 V, 85 C, passives low) | 48.27 | 24.62 | 16.46 | 12.37 | 9.89 | 8.25 | 7.07 | 6.19 |

The corner follows the RC product of the resistors and MIM capacitors, so it is not trimmed across
process, and the corner row holds at tt only (1.46% worst code). The ratio of code 0 to code 7 is
7.80 to 8.06 at the three corners, and the passband peaking stays under 0.15 dB at every code,
corner and input DC level. The phase at each code's corner lies between -99.5 and -86.8 deg.

![Gain of every code at tt](plots/response_tt.png)

The plot is from `signoff sim signoff/olpf.toml response --corner tt` on the cells of commit 93f2961,
which equal those of the CI run. `make datasheet` redraws it.

## DC accuracy

| figure | value | run |
|---|---|---|
| V(N1) - V(VOUT), sigma of 30 mismatch samples, tt, extracted core | 1.59 mV | offset bench, CI run |
| the same on the schematic, tt / slow / fast | 1.94 / 1.72 / 2.14 mV | offset bench with `--schematic --samples 30`, outside CI |
| VOUT - VIN, sigma of 30 mismatch samples, tt, extracted core | 9.13 mV | offset bench, `signoff sim` at commit 93f2961 |
| VOUT - VIN, sigma on the schematic, tt / slow / fast | 6.92 / 6.25 / 7.44 mV | as above, outside CI |
| settled VOUT - VIN without mismatch, worst corner and input DC | 0.47 mV | settle bench, CI run |

The specification bounds the first line at 2.5 mV sigma. VOUT - VIN carries the output current
mismatch of the OTA and of the Z- copy through the 447 kOhm input resistor. The plan for it is 8 mV
sigma, which the schematic meets and the 30 samples on the extracted core exceed. The two runs draw
their samples over differently ordered netlists, and 30 samples leave about 13% of uncertainty on a
sigma, so we have not yet separated a real loss from the draw.

## Supply rejection

VOUT against VDD, worst code (code 0), input held, extracted core.

| corner | 100 kHz | 10 MHz | VMID at 100 kHz |
|---|---|---|---|
| tt | 42.1 dB | 59.8 dB | 37.1 dB |
| slow | 43.8 dB | 60.5 dB | 38.4 dB |
| fast | 39.8 dB | 58.5 dB | 35.0 dB |

The specification asks for 40 dB at 100 kHz, which fast misses by 0.2 dB. The schematic reads 46.2
to 49.0 dB (`signoff sim signoff/olpf.toml psr --schematic` at each corner, outside CI), so the
wiring of the core costs about 6 dB at fast even with rail shields beside every supply-side track. The design failures note (section Drawn core) keeps the attempts.

## Supply current

8.66 uA at tt, settled after power-up with the code static and CLK stopped (supply bench). The RTL
logic runs in d_cosim and has no supply current in this figure.

## Layout of the core

![olpf_core layout](plots/olpf_core_layout.png)

The core covers 475,260 um2 (`signoff run signoff/olpf_core.toml`, CI run). The C_L bank sits on
top as a common-centroid array with a ring of dummy units and R_z beside each unit. The transistor
rows below carry the CCII, the OTA and R1, with the Z+ and Z- copy pairs, the OTA input pair and its
output mirrors interdigitated with dummies. VDD reaches N1 through 4.1 fF, VC through 2.5 fF and VOUT
through 1.7 fF in the extraction of the CI run. Magic extracts metal4 over metal3 under every MIM top plate,
about 0.58 pF a unit in a bank extraction while the core was drawn, which we take as it stands because the trims come from the same extraction.

## Not characterised yet

- Noise, from the Python model, which is not built yet.
- The VOUT step at a code change, bounded by (VOUT - VMID) dC / C, about 45 mV at most.
