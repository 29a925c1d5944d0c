* olpf with its logic from power-up: start-up, code loads through olpf_ctrl, code steps and settled DC error
.param vdd=1.8 vin_ofs=0 step=10m ramp=1u trim=12
.param ready_time={ramp+700u}
.include lib/olpf_bench.spice
.include ../cells/olpf.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice
.model olpf_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/olpf_ctrl.vvp"]

* SUPPLY AND RESET
* Reset is low from time zero and is released once the supply is up. VIN sits at mid-rail of the
* supply plus vin_ofs all through the ramp, as the amplifier output would.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrst rst_src 0 pwl(0 0 {ramp+19.2u} 0 {ramp+19.21u} {vdd})
rrst rst_src rst_n 1k

* CLOCK
* The controller gives CLK at 1 MHz while READY is low and stops it once READY is high, so every
* code below is loaded on the edges that READY asks for. The source runs in bursts with more edges
* than a load needs, so the run does not step through edges that READY blocks. The RTL flops in
* d_cosim take the reset only at a clock edge, so the first burst comes at time zero, and the second
* runs across the reset release. Code pins move only while the source is low, so that a restart
* never lands on a moving code.
vclk1 clk_burst clk_b1 pulse(0 {vdd} 0.5u 10n 10n 490n 1u 10)
vclk2 clk_b1 clk_b2 pulse(0 {vdd} {ramp+10.5u} 10n 10n 490n 1u 30)
vclk3 clk_b2 clk_b3 pulse(0 {vdd} {ready_time+100.5u} 10n 10n 490n 1u 12)
vclk4 clk_b3 clk_b4 pulse(0 {vdd} {ready_time+400.5u} 10n 10n 490n 1u 12)
vclk5 clk_b4 clk_b5 pulse(0 {vdd} {ready_time+500.5u} 10n 10n 490n 1u 12)
vclk6 clk_b5 0 pulse(0 {vdd} {ready_time+800.5u} 10n 10n 490n 1u 12)
bclk clk_src 0 v=v(clk_burst) * (v(ready) < {0.5*vdd} ? 1 : 0)
rclk clk_src clk 1k

* CODE
* Code 1 from power-up, applied at the reset release. After start-up the codes go 1, 2, 0, 7, 0,
* and the two bits of 1 to 2 change 200 ns apart, as a skewed bus would. Code 2 gets 200 us before
* its step, since the change from code 1 kicks VOUT by up to 20 mV at the ends of the input range.
vcode0 code0_src 0 pwl(0 0 {ramp} {vdd} {ready_time+100.2u} {vdd} {ready_time+100.21u} 0 {ready_time+500.2u} 0
+ {ready_time+500.21u} {vdd} {ready_time+800.2u} {vdd} {ready_time+800.21u} 0)
vcode1 code1_src 0 pwl(0 0 {ready_time+100.4u} 0 {ready_time+100.41u} {vdd} {ready_time+400.2u} {vdd}
+ {ready_time+400.21u} 0 {ready_time+500.2u} 0 {ready_time+500.21u} {vdd} {ready_time+800.2u} {vdd} {ready_time+800.21u} 0)
vcode2 code2_src 0 pwl(0 0 {ready_time+500.2u} 0 {ready_time+500.21u} {vdd} {ready_time+800.2u} {vdd}
+ {ready_time+800.21u} 0)
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k

* TRIM
* Static at the trim, and up with the supply as the code pins are.
vtrim0 trim0_src 0 pwl(0 0 {ramp} {vdd*(floor(trim/1)-2*floor(trim/2))})
vtrim1 trim1_src 0 pwl(0 0 {ramp} {vdd*(floor(trim/2)-2*floor(trim/4))})
vtrim2 trim2_src 0 pwl(0 0 {ramp} {vdd*(floor(trim/4)-2*floor(trim/8))})
vtrim3 trim3_src 0 pwl(0 0 {ramp} {vdd*(floor(trim/8)-2*floor(trim/16))})
vtrim4 trim4_src 0 pwl(0 0 {ramp} {vdd*(floor(trim/16))})
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

* INPUT
* A small step at code 1 and its return at code 2 tell the corner, and so k, from their 50% times.
* Both codes hold Q, so the ratio of the two must be 3/2.
vstep step_src 0 pwl(0 0 {ready_time} 0 {ready_time+1u} {step} {ready_time+300u} {step} {ready_time+301u} 0)
bvin src 0 v=v(vdd) * (0.5 + {vin_ofs} / {vdd}) + v(step_src)
rsrc src vin 1k

xdut vin vout code2 code1 code0 trim4 trim3 trim2 trim1 trim0 clk rst_n ready vdd 0 olpf
cload vout 0 1p
cready ready 0 1p
xib xdut.xanalog.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin
vready_time ready_time 0 {ready_time}
.tran 0.2u {ready_time+950u}

.control
save v(vdd) v(vout) v(vin) v(ready) i(vib) v(kelvin) v(ready_time)
run
let t_ready = v(ready_time)[0]

* BIAS GUARD
let t_end = time[length(time)-1]
meas tran ib avg i(vib) from=$&t_ready to=$&t_end
meas tran kelvin avg v(kelvin) from=$&t_ready to=$&t_end
let ib_floor = 0.5 * 0.42e-6 * kelvin / 300.15
if -ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end

* READY BEFORE EACH CHANGE
* READY high means that the applied code equals CODE, so it also tells that each code was loaded.
meas tran vdd_end find v(vdd) at=$&t_end
let t_check = t_ready + 95u
meas tran ready_code1 find v(ready) at=$&t_check
let t_check = t_ready + 395u
meas tran ready_code2 find v(ready) at=$&t_check
let t_check = t_ready + 495u
meas tran ready_code0 find v(ready) at=$&t_check
let t_check = t_ready + 795u
meas tran ready_code7 find v(ready) at=$&t_check
let t_check = t_end - 5u
meas tran ready_last find v(ready) at=$&t_check
let ready_least = min(min(min(ready_code1, ready_code2), min(ready_code0, ready_code7)), ready_last)
if ready_least < 0.9 * vdd_end
  echo "ERROR: READY is low before a code change, or after the last one"
end

* START-UP
* The final value is VOUT just before the first step. Start-up ends when VOUT last leaves 1 mV of
* it. VOUT must then stay inside for the last 100 us of the window, and move by less than 0.5 mV
* over it, or a slow drift would pass for a settled output. An unsettled start-up prints no figure,
* so its row fails for want of a value, and the code figures below are still printed for the rows
* that read them.
let v90 = 0.9 * vdd_end
meas tran t90 when v(vdd)=$&v90 rise=1
let t_final = t_ready - 20u
meas tran vout_final avg v(vout) from=$&t_final to=$&t_ready
let t_guard = t_ready - 120u
let t_guard_end = t_ready - 100u
meas tran vout_guard avg v(vout) from=$&t_guard to=$&t_guard_end
let outside = (abs(v(vout) - vout_final) gt 1m) * (time lt t_ready)
let t_left = vecmax(outside * time)
let ip_startup_us = 1e6 * (t_left - t90)
if t_left > t_guard_end
  echo "NOTE: VOUT has not settled 100 us before the first step, so no start-up time is printed"
else
  if abs(vout_guard - vout_final) > 0.5m
    echo "NOTE: VOUT still drifts before the first step, so no start-up time is printed"
  else
    print ip_startup_us
  end
end

* STEP RESPONSE AT CODE 1 AND CODE 2
let t_a = t_ready - 20u
meas tran vout_before1 avg v(vout) from=$&t_a to=$&t_ready
meas tran vin_before1 avg v(vin) from=$&t_a to=$&t_ready
let t_a = t_ready + 20u
let t_b = t_ready + 40u
meas tran vin_after1 avg v(vin) from=$&t_a to=$&t_b
let level1 = vout_before1 + (vin_after1 - vin_before1) / 2
let t_mid1 = t_ready + 0.5u
meas tran t50_code1 when v(vout)=$&level1 rise=1 from=$&t_mid1
let t_a = t_ready + 280u
let t_b = t_ready + 300u
meas tran vout_before2 avg v(vout) from=$&t_a to=$&t_b
meas tran vin_before2 avg v(vin) from=$&t_a to=$&t_b
let t_a = t_ready + 320u
let t_b = t_ready + 340u
meas tran vin_after2 avg v(vin) from=$&t_a to=$&t_b
let level2 = vout_before2 + (vin_after2 - vin_before2) / 2
let t_mid2 = t_ready + 300.5u
meas tran t50_code2 when v(vout)=$&level2 fall=1 from=$&t_mid2
let delay1 = t50_code1 - t_mid1
let delay2 = t50_code2 - t_mid2
let k_ratio = delay2 / delay1
let k_ratio_error_pct = 100 * abs(k_ratio / 1.5 - 1)
print k_ratio k_ratio_error_pct

* CODE STEPS AT DC
* Each excursion is taken from the level of VOUT over the 20 us before its change.
let t_a = t_ready + 480.2u
let t_b = t_ready + 500.2u
meas tran vout_before07 avg v(vout) from=$&t_a to=$&t_b
let t_c = t_ready + 800.2u
meas tran vout_max07 max v(vout) from=$&t_b to=$&t_c
meas tran vout_min07 min v(vout) from=$&t_b to=$&t_c
let t_a = t_ready + 780.2u
meas tran vout_before70 avg v(vout) from=$&t_a to=$&t_c
meas tran vout_max70 max v(vout) from=$&t_c to=$&t_end
meas tran vout_min70 min v(vout) from=$&t_c to=$&t_end
let step07_mv = 1e3 * max(vout_max07 - vout_before07, vout_before07 - vout_min07)
let step70_mv = 1e3 * max(vout_max70 - vout_before70, vout_before70 - vout_min70)
let code_step_mv = max(step07_mv, step70_mv)
print step07_mv step70_mv code_step_mv

* SETTLED DC ERROR
let t_a = t_end - 50u
meas tran vout_end avg v(vout) from=$&t_a to=$&t_end
meas tran vin_end avg v(vin) from=$&t_a to=$&t_end
let dc_error_mv = 1e3 * abs(vout_end - vin_end)
print dc_error_mv
.endc
.end
