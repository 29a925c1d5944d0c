* olpf code change from 0 to 7 and back through olpf_ctrl, VOUT and VMID excursions
.param vdd=1.8 vin_ofs=0 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice
.model olpf_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/olpf_ctrl.vvp"]

* SUPPLY, RESET AND CLOCK
* The run starts from the operating point at full supply, so that the VMID divider filter (52 us)
* needs no settling time. Reset is low from time zero and the first burst runs across its release,
* because the RTL flops in d_cosim take the reset only at a clock edge. Each later burst gives ten
* edges after a code change and stops. The first change waits until 300 us, because both switches
* of every C_S group are open at the operating point, and the follower then slews the 88 pF of the
* held groups to VOUT on its tail current, which takes about 200 us at slow.
vdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 3u 0 3.01u {vdd})
rrst rst_src rst_n 1k
vclk1 clk_src clk_mid1 pulse(0 {vdd} 0.5u 10n 10n 490n 1u 12)
vclk2 clk_mid1 clk_mid2 pulse(0 {vdd} 300.5u 10n 10n 490n 1u 10)
vclk3 clk_mid2 0 pulse(0 {vdd} 500.5u 10n 10n 490n 1u 10)
rclk clk_src clk 1k

* CODE
* Code 0 from reset, code 7 from 300 us, code 0 again from 500 us.
vcode0 code0_src 0 pwl(0 0 300u 0 300.01u {vdd} 500u {vdd} 500.01u 0)
vcode1 code1_src 0 pwl(0 0 300u 0 300.01u {vdd} 500u {vdd} 500.01u 0)
vcode2 code2_src 0 pwl(0 0 300u 0 300.01u {vdd} 500u {vdd} 500.01u 0)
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
vin src 0 dc {vdd/2+vin_ofs}
rsrc src vin 1k

xdut vin vout code2 code1 code0 trim4 trim3 trim2 trim1 trim0 clk rst_n ready vdd 0 olpf
cload vout 0 1p
cready ready 0 1p
xib xdut.xanalog.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save v(vdd) v(vout) v(xdut.xanalog.vmid) v(xdut.xanalog.follow) v(ready) i(vib) v(kelvin)
tran 0.2u 650u

* BIAS GUARD AND READY
meas tran ib avg i(vib) from=630u to=650u
meas tran kelvin avg v(kelvin) from=630u to=650u
let ib_floor = 0.5 * 0.42e-6 * kelvin / 300.15
if -ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end
meas tran ready_code7 find v(ready) at=495u
meas tran ready_code0 find v(ready) at=645u
meas tran vdd_end find v(vdd) at=645u
if ready_code7 < 0.9 * vdd_end
  echo "ERROR: READY is low after code 7 was loaded"
end
if ready_code0 < 0.9 * vdd_end
  echo "ERROR: READY is low after code 0 was loaded"
end

* HELD LEVEL BEFORE THE CHANGE
let lag = v(xdut.xanalog.follow) - v(vout)
meas tran follow_lag avg lag from=280u to=300u
let follow_lag_mv = follow_lag * 1e3
print follow_lag_mv

* WAVEFORMS
* The step and recovery figures are read from this file by the bench's post script.
set wr_singlescale
set wr_vecnames
wrdata settle_step.dat v(vout) v(xdut.xanalog.vmid) v(xdut.xanalog.follow) v(ready)
.endc
.end
