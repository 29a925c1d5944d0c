# olpf datasheet

olpf is a second-order low-pass filter for the offset loop of a SKY130 limiting amplifier. Its
series inductor is active (a class-AB CCII± and a dual-output OTA around a switched MIM bank), and a
3-bit code sets the corner from 40 kHz to 5 kHz at Q = 0.707 with no external part.

Every figure below is from the schematic (transistors and the kit's resistors and capacitors, with
estimated wire loads). Nothing is extracted yet. Unless a line says otherwise, the figures come from
`signoff run signoff/olpf.toml` on the cells of commit c9b64a9, whose verdict was SIGNOFF OPEN (the
offset row and the parts not built yet are open, see `signoff/pending`).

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
| tt, 1.8 V, 27 C | 40.54 | 20.00 | 13.31 | 9.98 | 7.98 | 6.65 | 5.70 | 4.99 |
| slow (ss, 1.62 V, -40 C, passives high) | 34.05 | 16.45 | 10.94 | 8.21 | 6.57 | 5.48 | 4.70 | 4.12 |
| fast (ff, 1.98 V, 85 C, passives low) | 49.41 | 24.60 | 16.40 | 12.31 | 9.85 | 8.21 | 7.04 | 6.16 |

The corner follows the RC product of the resistors and MIM capacitors, so it is not trimmed across
process. The ratio of code 0 to code 7 is 8.02 to 8.27 at the three corners, and the passband
peaking stays under 0.08 dB at every code, corner and input DC level.

![Gain of every code at tt](plots/response_tt.png)

The plot is from `make datasheet`, which runs `signoff sim signoff/olpf.toml response --corner tt
--at vin_ofs=0` on the same cells.

## DC accuracy

| figure | value | run |
|---|---|---|
| V(N1) - V(VOUT), sigma of 30 mismatch samples, tt | 5.44 mV | offset bench |
| VOUT - VIN, sigma of 30 mismatch samples, tt | 21.2 mV | offset bench |
| VOUT - VIN, mean of the same samples | 2.8 mV | offset bench |
| settled VOUT - VIN without mismatch, worst corner and input DC | 0.62 mV | settle bench |

The specification bounds the first line at 2.5 mV sigma, which is missed. VOUT - VIN carries the
output current mismatch of the OTA and of the Z- copy through the 447 kOhm input resistor.

## Supply rejection

VOUT against VDD, worst code (code 0), input held.

| corner | 100 kHz | 10 MHz |
|---|---|---|
| tt | 42.0 dB | 55.3 dB |
| slow | 42.8 dB | 54.0 dB |
| fast | 40.5 dB | 56.3 dB |

The schematic carries an estimated 20 fF from VDD into each of N1, VC and VOUT. Together they cost
about 5 dB at fast, so the drawn core must keep that coupling within the estimate.

## Supply current

8.67 uA at tt, settled after power-up with the code static and CLK stopped (supply bench). The RTL
logic runs in d_cosim and has no supply current in this figure.

## Not characterised yet

- Noise, from the Python model, which is not built yet.
- The VOUT step at a code change, bounded by (VOUT - VMID) dC / C, about 45 mV at most.
- Any figure of the extracted core.
