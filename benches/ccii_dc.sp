* olpf_ccii quiescent errors, copy gains and phases, X resistance
.param vdd=1.8 vin_ofs=0
.include lib/olpf_bench.spice

vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 nb pb olpf_bias
xib nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

* DEVICE UNDER TEST
vy y 0 dc {vdd/2+vin_ofs}
vr r 0 dc {vdd/2+vin_ofs} ac 1
* VX senses the current at X itself, so the parasitic of R1 stays out of the copy figures.
vx x xs dc 0
xr1 xs r 0 olpf_r1
* ZP drives VC, which the integrator holds at VMID, and ZN drives VOUT, which follows Y.
vzp zp 0 dc {vdd/2}
vzn zn 0 dc {vdd/2+vin_ofs}
xdut y x zp zn vdd 0 nb pb olpf_ccii

.control
op

* BIAS GUARD
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
let ib = -i(vib)
if ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end

* QUIESCENT ERRORS
* Currents are taken out of each port. ZP should carry +I_X and ZN -I_X, so the copy error is printed.
let vxy_mv = 1e3 * (v(x) - v(y))
let ix_na = 1e9 * i(vx)
let izp_na = 1e9 * (i(vzp) - i(vx))
let izn_na = 1e9 * (i(vzn) + i(vx))
let iz_error_na = max(abs(izp_na), abs(izn_na))
print vxy_mv ix_na izp_na izn_na iz_error_na

* SMALL-SIGNAL COPIES
* VR drives a current into X through R1 with Y held at AC ground, so r_x = -v(x) / i(vx).
ac lin 1 100 100
let alpha_pct = 100 * (1 + real(i(vzn) / i(vx)))
let rx_kohm = -1e-3 * real(v(x) / i(vx))
let alpha_error_pct = abs(alpha_pct)
print alpha_pct alpha_error_pct rx_kohm
ac lin 1 50k 50k
let zp_phase_deg = 180 / pi * cph(i(vzp) / i(vx))
let zp_mag = mag(i(vzp) / i(vx))
let zn_phase_deg = 180 / pi * cph(-i(vzn) / i(vx))
print zp_phase_deg zp_mag zn_phase_deg

* Z- DELAY
* The Z- lag is read as phase over angular frequency at 50, 100, 150 and 200 kHz, and the largest
* magnitude is printed, so a phase advance counts as much as a lag.
ac lin 4 50k 200k
let zn_lag = cph(-i(vzn) / i(vx)) / (2 * pi * frequency)
let zn_delay_us = 1e6 * vecmax(abs(real(zn_lag)))
print zn_delay_us
.endc
.end
