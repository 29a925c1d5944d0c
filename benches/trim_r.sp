* olpf trimmed resistors: switch resistance over the input range and string leakage
.param vdd=1.8 trim=0 level=0
.include lib/olpf_bench.spice
.include ../cells/olpf_r.spice
.include ../cells/olpf_r1_trim.spice

* STRINGS UNDER TEST
* Each string carries 1 mV for its value, read from the current in at one end and out at the other,
* so that what leaks into the wells drops out. A second copy of each has both ends at the same level,
* so its end sources read only that leakage.
vdd vdd 0 {vdd}
vra ra 0 {vdd/2+level}
vrb rb 0 {vdd/2+level-0.001}
xr ra rb t0 t1 t2 t3 t4 vdd 0 olpf_r
vr1a r1a 0 {vdd/2+level}
vr1b r1b 0 {vdd/2+level-0.001}
xr1 r1a r1b t0 t1 t2 t3 t4 vwell vdd 0 olpf_r1_trim
vla la 0 {vdd/2+level}
vlb lb 0 {vdd/2+level}
xrl la lb t0 t1 t2 t3 t4 vdd 0 olpf_r
vl1a l1a 0 {vdd/2+level}
vl1b l1b 0 {vdd/2+level}
xr1l l1a l1b t0 t1 t2 t3 t4 vwell vdd 0 olpf_r1_trim
xtrim t0 t1 t2 t3 t4 vdd 0 olpf_trim_levels trim={trim}
vwell vwell 0 {vdd/2}

.control
* SWEEP
* The input range is VDD/2 +/- 50 mV with a 50 mV peak on top. TRIM = 0 closes all five switches
* and TRIM = 31 opens them.
let r_now = vector(5)
let r1_now = vector(5)
let leak = vector(10)
let index = 0
foreach offset -0.1 -0.05 0 0.05 0.1
  alterparam trim=0
  alterparam level=$offset
  reset
  op
  let r_now[index] = 0.002 / (i(vrb) - i(vra))
  let r1_now[index] = 0.002 / (i(vr1b) - i(vr1a))
  let leak[2 * index] = abs(i(vla) + i(vlb)) + abs(i(vl1a) + i(vl1b))
  alterparam trim=31
  reset
  op
  let leak[2 * index + 1] = abs(i(vla) + i(vlb)) + abs(i(vl1a) + i(vl1b))
  let index = index + 1
end

* FIGURES
* The spread of R at TRIM = 0 comes from five switches, so each one's share is a fifth of it,
* against the least step (0.025 of 447 kOhm for R, of 754 kOhm for R1). Leakage is the sum out of
* both ends of each string, both strings added.
let r_spread_pct = 100 * (vecmax(r_now) - vecmin(r_now)) / 5 / 11.176e3
let r1_spread_pct = 100 * (vecmax(r1_now) - vecmin(r1_now)) / 5 / 18.851e3
let ron_spread_pct = r_spread_pct + (r1_spread_pct - r_spread_pct) * (r1_spread_pct gt r_spread_pct)
let r_trim0_kohm = vecmax(r_now) / 1e3
let r1_trim0_kohm = vecmax(r1_now) / 1e3
let leak_na = 1e9 * vecmax(leak)
print r_trim0_kohm r1_trim0_kohm r_spread_pct r1_spread_pct ron_spread_pct leak_na
.endc
.end
