* olpf code change from 0 to 7 and back with a 10 kHz, 100 mVpp input, CLK at 1 MHz
.param vdd=1.8 vin_ofs=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice
.model olpf_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/olpf_ctrl.vvp"]

* SUPPLY, RESET AND CLOCK
* As in settle_step: the run starts from the operating point, the first burst runs across the reset
* release, each later burst gives ten edges after a code change and stops, and the first change
* waits until the follower has brought the held groups to VOUT.
vdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 3u 0 3.01u {vdd})
rrst rst_src rst_n 1k
vclk1 clk_src clk_mid1 pulse(0 {vdd} 0.5u 10n 10n 490n 1u 12)
vclk2 clk_mid1 clk_mid2 pulse(0 {vdd} 300.5u 10n 10n 490n 1u 10)
vclk3 clk_mid2 0 pulse(0 {vdd} 450.5u 10n 10n 490n 1u 10)
rclk clk_src clk 1k

* CODE
* Code 0 from reset, code 7 from 300 us, code 0 again from 450 us.
vcode0 code0_src 0 pwl(0 0 300u 0 300.01u {vdd} 450u {vdd} 450.01u 0)
vcode1 code1_src 0 pwl(0 0 300u 0 300.01u {vdd} 450u {vdd} 450.01u 0)
vcode2 code2_src 0 pwl(0 0 300u 0 300.01u {vdd} 450u {vdd} 450.01u 0)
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
* The sine starts at its DC level, and VOUT is near its steepest when the groups of C_S switch.
vin src 0 dc {vdd/2+vin_ofs} sin({vdd/2+vin_ofs} 0.05 10k)
rsrc src vin 1k

xdut vin vout code2 code1 code0 trim4 trim3 trim2 trim1 trim0 clk rst_n ready vdd 0 olpf
cload vout 0 1p
cready ready 0 1p
xib xdut.xanalog.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save v(vout) v(xdut.xanalog.follow) v(xdut.conn2) v(xdut.hold2) v(ready) i(vib) v(kelvin) v(vdd)
tran 0.05u 480u

* BIAS GUARD AND READY
meas tran ib avg i(vib) from=440u to=450u
meas tran kelvin avg v(kelvin) from=440u to=450u
let ib_floor = 0.5 * 0.42e-6 * kelvin / 300.15
if -ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end
meas tran vdd_end find v(vdd) at=445u
let half = vdd_end / 2
meas tran ready_code7 find v(ready) at=445u
if ready_code7 < 0.9 * vdd_end
  echo "ERROR: READY is low after code 7 was loaded"
end

* BREAK AND MAKE
* Going 0 to 7, HOLD2 opens at the break and CONN2 closes at the make, one CLK period later.
meas tran break_0_7 when v(xdut.hold2)=half fall=1 td=300u
meas tran make_0_7 when v(xdut.conn2)=half rise=1 td=300u
meas tran break_7_0 when v(xdut.conn2)=half fall=1 td=450u
meas tran make_7_0 when v(xdut.hold2)=half rise=1 td=450u

* STEP AT EACH CHANGE
* Going 0 to 7 the step is the move of VOUT from 50 ns before the make to 0.5 us after it, and the
* expected step is 7/8 of the lag of the held groups (FOLLOW just before the break) behind VOUT at
* the make.
* Going 7 to 0 the groups leave VOUT and share nothing with it, so the step runs from 50 ns before
* the break. The signal moves VOUT in these windows too, so the slope over the 2 us before the break
* is printed beside each step.
foreach change 0_7 7_0
  let t_early = break_{$change} - 2.05e-6
  let t_before = break_{$change} - 0.05e-6
  let t_join = make_{$change} - 0.05e-6
  let t_after = make_{$change} + 0.5e-6
  let t_held = break_{$change} - 0.05e-6
  meas tran early_{$change} find v(vout) at=$&t_early
  meas tran before_{$change} find v(vout) at=$&t_before
  meas tran joined_{$change} find v(vout) at=$&t_join
  meas tran after_{$change} find v(vout) at=$&t_after
  meas tran held_{$change} find v(xdut.xanalog.follow) at=$&t_held
end
let step_0_7_mv = (after_0_7 - joined_0_7) * 1e3
let lag_0_7_mv = (held_0_7 - joined_0_7) * 1e3
let expected_0_7_mv = 7 / 8 * lag_0_7_mv
let slope_0_7_mv_us = (before_0_7 - early_0_7) / 2 * 1e3
let step_7_0_mv = (after_7_0 - before_7_0) * 1e3
let slope_7_0_mv_us = (before_7_0 - early_7_0) / 2 * 1e3
let clock_us = (make_0_7 - break_0_7) * 1e6
print step_0_7_mv lag_0_7_mv expected_0_7_mv slope_0_7_mv_us step_7_0_mv slope_7_0_mv_us clock_us

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata settle_step_signal.dat v(vout) v(xdut.xanalog.follow) v(xdut.conn2) v(xdut.hold2)
.endc
.end
