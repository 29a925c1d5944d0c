* olpf_ccii headroom over the input range and X resistance
.param vdd=1.8 vin_ofs=0
.include lib/olpf_bench.spice

vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 nb pb olpf_bias
xib nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

* DEVICE UNDER TEST
* R1 returns to Y itself, so X sits at the DC of Y over the whole sweep.
vy y 0 dc {vdd/2+vin_ofs}
xr1 x y 0 olpf_r1
* ZP sits at VMID and ZN at VOUT, which follows Y in the filter.
vzp zp 0 dc {vdd/2}
vzn zn y dc 0
ix 0 x dc 0 ac 1
xdut y x zp zn vdd 0 nb pb olpf_ccii

* R1 REPLICA
vra ra 0 dc {vdd/2+0.1}
vrb rb 0 dc {vdd/2}
xr2 ra rb 0 olpf_r1

.control
op

* BIAS GUARD
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
let ib = -i(vib)
if ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end
let r1 = 0.1 / i(vrb)
let ut = 8.617e-5 * v(kelvin)
set r1_ohm = "$&r1"
set ut_v = "$&ut"

* X RESISTANCE
* A unit AC current into X sees r_x in parallel with R1.
ac lin 1 100 100
let rx_kohm = 1e-3 / (1 / real(v(x)) - 1 / $r1_ohm)
print rx_kohm

* HEADROOM
* Spare is |VDS| less 4 UT (the weak-inversion saturation voltage) taken from node voltages, so the
* bench also reads an extracted netlist. Every transistor that is not diode-connected has one
* drain-source pair below, named after it: parallel copies share the pair of the first, and a series
* stack counts as one device from its top drain to its bottom source.
dc vy 0.6 1.05 0.005
let yd = v(y)
let srefa = abs(0 - v(xdut.refd))
let srefc = abs(v(xdut.pbias) - v(xdut.refd))
let srcsa = abs(v(vdd) - v(xdut.rcas))
let spdc = abs(v(xdut.pbias) - v(xdut.pdrain))
let spd1a = abs(v(vdd) - v(xdut.pdrain))
let sns1a = abs(v(vdd) - v(xdut.nfeed))
let snsc = abs(v(xdut.nbias) - v(xdut.nfeed))
let sndc = abs(v(xdut.nbias) - v(xdut.ndrain))
let snd1a = abs(0 - v(xdut.ndrain))
let scbsa = abs(v(vdd) - v(xdut.ncas))
let scbka = abs(0 - v(xdut.pcas))
let ssb1a = abs(v(vdd) - v(xdut.ngate))
let snya = abs(v(xdut.nlow) - v(xdut.nyd))
let snk = abs(v(vdd) - v(xdut.nyd))
let ssn1a = abs(0 - v(xdut.nlow))
let ssp1a = abs(v(vdd) - v(xdut.phigh))
let spya = abs(v(xdut.phigh) - v(xdut.pyd))
let spka = abs(0 - v(xdut.pyd))
let ssa1a = abs(0 - v(xdut.pgate))
let smn = abs(v(x) - v(xdut.foldn))
let smp = abs(v(x) - v(xdut.foldp))
let sbp1a = abs(v(vdd) - v(xdut.foldn))
let sfn = abs(v(xdut.dn) - v(xdut.foldn))
let sfngs1a = abs(v(vdd) - v(xdut.ngate))
let sfngka = abs(0 - v(xdut.fngate))
let sbn1a = abs(0 - v(xdut.foldp))
let sfp = abs(v(xdut.dp) - v(xdut.foldp))
let sfgsa = abs(v(vdd) - v(xdut.fgate))
let sm1c = abs(v(xdut.cn1) - v(xdut.dn))
let sm1 = abs(0 - v(xdut.cn1))
let szpnc = abs(v(zp) - v(xdut.cn2))
let szpn = abs(0 - v(xdut.cn2))
let stnc = abs(v(xdut.cn3) - v(xdut.tp))
let stn = abs(0 - v(xdut.cn3))
let sm2c = abs(v(xdut.cp1) - v(xdut.dp))
let sm2 = abs(v(vdd) - v(xdut.cp1))
let szppc = abs(v(zp) - v(xdut.cp2))
let szpp = abs(v(vdd) - v(xdut.cp2))
let stpc = abs(v(xdut.cp3) - v(xdut.tn))
let stp = abs(v(vdd) - v(xdut.cp3))
let su1c = abs(v(xdut.cp4) - v(xdut.tp))
let su1 = abs(v(vdd) - v(xdut.cp4))
let sznpc = abs(v(zn) - v(xdut.cp5))
let sznp = abs(v(vdd) - v(xdut.cp5))
let su2c = abs(v(xdut.cn4) - v(xdut.tn))
let su2 = abs(0 - v(xdut.cn4))
let sznnc = abs(v(zn) - v(xdut.cn5))
let sznn = abs(0 - v(xdut.cn5))
let worst = srefa
foreach s srefc srcsa spdc spd1a sns1a snsc sndc snd1a scbsa scbka ssb1a snya snk
  let worst = worst * (worst le $s) + $s * (worst gt $s)
end
foreach s ssn1a ssp1a spya spka ssa1a smn smp sbp1a sfn sbn1a sfp
  let worst = worst * (worst le $s) + $s * (worst gt $s)
end
foreach s sfngs1a sfngka sfgsa sm1c sm1 szpnc szpn stnc stn sm2c sm2 szppc szpp
  let worst = worst * (worst le $s) + $s * (worst gt $s)
end
foreach s stpc stp su1c su1 sznpc sznp su2c su2 sznnc sznn
  let worst = worst * (worst le $s) + $s * (worst gt $s)
end

* Only Y within VDD/2 +/- 0.1 V counts. Outside it the sweep is kept for inspection.
let inside = (yd ge (v(vdd) / 2 - 0.1 - 1e-6)) * (yd le (v(vdd) / 2 + 0.1 + 1e-6))
let masked = (worst - 4 * $ut_v) * inside + 10 * (1 - inside)
let headroom_mv = 1e3 * vecmin(masked)
print headroom_mv
.endc
.end
