olpf_ota quiescent output currents, gm, delay and output conductance
.param vdd=1.8
.param vin_ofs=0
.include lib/olpf_bench.spice

* BIAS
* The bias has a supply of its own, so IDD is the OTA's alone.
VDDB vddb 0 {vdd}
xbias vddb 0 nb pb olpf_bias
xib nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

* DEVICE UNDER TEST
VDD vdd 0 {vdd}
VINP inp 0 {vdd/2} ac 0.5
VINN inn 0 {vdd/2} ac -0.5
VOUTP outp 0 {vdd/2 + vin_ofs} ac 0
VOUTN outn 0 {vdd/2 + vin_ofs} ac 0
XDUT inp inn outp outn vdd 0 nb olpf_ota

.control
op

* BIAS GUARD
* A beta multiplier can sit at zero current after a failed operating point.
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
let ib = -i(vib)
if ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end
let ib_ua = ib*1e6
print ib_ua

* QUIESCENT CURRENTS
let ioutp_na = i(voutp)*1e9
let ioutn_na = i(voutn)*1e9
let idd_ua = -i(vdd)*1e6
let iout_error_na = max(abs(ioutp_na), abs(ioutn_na))
print ioutp_na ioutn_na iout_error_na idd_ua

* TRANSCONDUCTANCE
* Differential drive. Each output's current counts positive in the direction that OUTP and OUTN should drive.
ac lin 1 10 10
let gm_us = 0.5*(real(i(voutp)) - real(i(voutn)))*1e6
print gm_us

* DELAY
* The worse output sets both figures, from the phase of its transconductance at 50 kHz.
ac lin 1 50e3 50e3
let phase_outp = cph(i(voutp))
let phase_outn = cph(-i(voutn))
let phase_worst = phase_outp
if phase_outn < phase_outp
  let phase_worst = phase_outn
end
let gm_phase_deg = 180/pi*phase_worst
let delay_ns = -phase_worst/(2*pi*50e3)*1e9
print gm_phase_deg delay_ns

* OUTPUT CONDUCTANCE
* One output is driven at a time.
alter vinp acmag=0
alter vinn acmag=0
alter voutp acmag=1
ac lin 1 10 10
let g_outp = -real(i(voutp))
set g_outp = "$&g_outp"
alter voutp acmag=0
alter voutn acmag=1
ac lin 1 10 10
let gout_ns = ($g_outp - real(i(voutn)))*1e9
print gout_ns

* NODE CAPACITANCE
* Read at 10 kHz for the bank trims.
alter voutn acmag=0
alter vinp acmag=1
ac lin 1 10e3 10e3
let cinp_ff = -imag(i(vinp))/(2*pi*10e3)*1e15
print cinp_ff
alter vinp acmag=0
alter voutp acmag=1
ac lin 1 10e3 10e3
let coutp_ff = -imag(i(voutp))/(2*pi*10e3)*1e15
print coutp_ff
alter voutp acmag=0
alter voutn acmag=1
ac lin 1 10e3 10e3
let coutn_ff = -imag(i(voutn))/(2*pi*10e3)*1e15
print coutn_ff

* SUPPLY COUPLING
* VDD alone is driven at 100 kHz. INP sits on a high-impedance node in the filter, so its
* current is read as a capacitance from VDD, and the output currents per volt of VDD beside it.
alter voutn acmag=0
alter vdd acmag=1
ac lin 1 100e3 100e3
let cinp_vdd_ff = imag(i(vinp))/(2*pi*100e3)*1e15
let iout_vdd_na = max(abs(i(voutp)), abs(i(voutn)))*1e9
print cinp_vdd_ff iout_vdd_na
.endc
.end
