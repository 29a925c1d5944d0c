* olpf with CLK stopped three edges after a code change: READY and the applied code
.param vdd=1.8 vin_ofs=0 step=10m trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice
.model olpf_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/olpf_ctrl.vvp"]

* SUPPLY, RESET AND CLOCK
* The run starts from the operating point at full supply. The first burst runs across the reset
* release and loads code 0. The second gives exactly three edges after the change to code 7, which
* leaves olpf_ctrl with a stable synchronized code and no step started.
vdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 3u 0 3.01u {vdd})
rrst rst_src rst_n 1k
vclk1 clk_src clk_mid pulse(0 {vdd} 0.5u 10n 10n 490n 1u 12)
vclk2 clk_mid 0 pulse(0 {vdd} 120.5u 10n 10n 490n 1u 3)
rclk clk_src clk 1k

* CODE
vcode0 code0_src 0 pwl(0 0 120u 0 120.01u {vdd})
vcode1 code1_src 0 pwl(0 0 120u 0 120.01u {vdd})
vcode2 code2_src 0 pwl(0 0 120u 0 120.01u {vdd})
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k

* TRIM
vtrim0 trim0_src 0 dc {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 trim1_src 0 dc {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_src 0 dc {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3_src 0 dc {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim4 trim4_src 0 dc {vdd*(floor(trim/16))}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

* INPUT
* The same small step is applied once before and once after the code change, and their 50% times
* tell which code is applied. VIN sits at its DC level at the change, so no step of C_S is added.
vin src 0 pwl(0 {vdd/2+vin_ofs} 60u {vdd/2+vin_ofs} 61u {vdd/2+vin_ofs+step} 90u {vdd/2+vin_ofs+step} 91u {vdd/2+vin_ofs}
+ 160u {vdd/2+vin_ofs} 161u {vdd/2+vin_ofs+step})
rsrc src vin 1k

xdut vin vout code2 code1 code0 trim4 trim3 trim2 trim1 trim0 clk rst_n ready vdd 0 olpf
cload vout 0 1p
cready ready 0 1p
xib xdut.xanalog.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save v(vdd) v(vout) v(vin) v(ready) v(xdut.conn0) v(xdut.conn1) v(xdut.conn2) v(xdut.hold0) v(xdut.hold1) v(xdut.hold2) i(vib) v(kelvin)
tran 0.2u 280u

* BIAS GUARD
meas tran ib avg i(vib) from=260u to=280u
meas tran kelvin avg v(kelvin) from=260u to=280u
let ib_floor = 0.5 * 0.42e-6 * kelvin / 300.15
if -ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end

* READY
meas tran vdd_end find v(vdd) at=275u
let half = 0.5 * vdd_end
meas tran ready_code0 find v(ready) at=115u
if ready_code0 < 0.9 * vdd_end
  echo "ERROR: READY is low after code 0 was loaded"
end
meas tran ready_peak max v(ready) from=124u to=280u
let ready_high = ready_peak gt half
print ready_high

* APPLIED CODE
* CONN and HOLD are read at the drivers. A group with both low would float.
meas tran conn0_end find v(xdut.conn0) at=275u
meas tran conn1_end find v(xdut.conn1) at=275u
meas tran conn2_end find v(xdut.conn2) at=275u
meas tran hold0_end find v(xdut.hold0) at=275u
meas tran hold1_end find v(xdut.hold1) at=275u
meas tran hold2_end find v(xdut.hold2) at=275u
let conn_code = (conn0_end gt half) + 2 * (conn1_end gt half) + 4 * (conn2_end gt half)
let hold_code = (hold0_end gt half) + 2 * (hold1_end gt half) + 4 * (hold2_end gt half)
print conn_code hold_code

* CORNER FROM THE STEP RESPONSE
* The 50% time scales with k, so a ratio near 1 means code 0 still holds and near 8 means code 7.
meas tran vout_before1 avg v(vout) from=50u to=60u
meas tran vin_before1 avg v(vin) from=50u to=60u
meas tran vin_after1 avg v(vin) from=80u to=90u
let level1 = vout_before1 + (vin_after1 - vin_before1) / 2
meas tran t50_before when v(vout)=$&level1 rise=1 from=60.5u
meas tran vout_before2 avg v(vout) from=140u to=160u
meas tran vin_before2 avg v(vin) from=140u to=160u
meas tran vin_after2 avg v(vin) from=260u to=280u
let level2 = vout_before2 + (vin_after2 - vin_before2) / 2
meas tran t50_after when v(vout)=$&level2 rise=1 from=160.5u
let k_ratio = (t50_after - 160.5u) / (t50_before - 60.5u)
print k_ratio
.endc
.end
