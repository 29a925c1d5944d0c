* olpf with its logic from power-up: code loads through olpf_ctrl and settled DC error
.param vdd=1.8 vin_ofs=0 step=10m
.include lib/olpf_bench.spice
.include ../cells/olpf.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice
.model olpf_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/olpf_ctrl.vvp"]

* SUPPLY, RESET AND CLOCK
* CLK runs in two bursts, one across the reset release and one after the code change, and is stopped after
* READY. The first burst starts inside reset because the RTL flops in d_cosim see an asynchronous reset
* that is low from time zero only at a clock edge.
vdd vdd 0 pwl(0 0 10u {vdd})
vrst rst_src 0 pwl(0 0 20u 0 20.01u {vdd})
rrst rst_src rst_n 1k
vclk1 clk_src clk_mid pulse(0 {vdd} 12.5u 10n 10n 490n 1u 28)
vclk2 clk_mid 0 pulse(0 {vdd} 560.5u 10n 10n 490n 1u 20)
rclk clk_src clk 1k

* CODE
* Code 1 from power-up, code 2 from 560 us. The two bits change 200 ns apart, as a skewed bus would.
vcode0 code0_src 0 pwl(0 0 10u {vdd} 560u {vdd} 560.01u 0)
vcode1 code1_src 0 pwl(0 0 560.2u 0 560.21u {vdd})
vcode2 code2_src 0 0
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k

* INPUT
* A small step after each code load tells the corner, and so k, from its 50% time.
vin src 0 pwl(0 0 10u {vdd/2+vin_ofs} 400u {vdd/2+vin_ofs} 401u {vdd/2+vin_ofs+step} 700u {vdd/2+vin_ofs+step} 701u {vdd/2+vin_ofs})
rsrc src vin 1k

xdut vin vout code2 code1 code0 clk rst_n ready vdd 0 olpf
cload vout 0 1p
cready ready 0 1p
xib xdut.xanalog.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save v(vdd) v(vout) v(vin) v(ready) i(vib) v(kelvin)
tran 0.1u 1m

* BIAS GUARD AND READY
meas tran ib avg i(vib) from=0.95m to=1m
meas tran kelvin avg v(kelvin) from=0.95m to=1m
let ib_floor = 0.5 * 0.42e-6 * kelvin / 300.15
if -ib < ib_floor
  echo "ERROR: bias current is below half of its expected value"
end
meas tran ready_code1 find v(ready) at=550u
meas tran ready_code2 find v(ready) at=999u
meas tran vdd_end find v(vdd) at=999u
if ready_code1 < 0.9 * vdd_end
  echo "ERROR: READY is low after code 1 was loaded"
end
if ready_code2 < 0.9 * vdd_end
  echo "ERROR: READY is low after code 2 was loaded"
end

* STEP RESPONSE AT CODE 1 AND CODE 2
* Both codes hold Q, so the 50% time scales with k and the ratio of the two must be 3/2.
meas tran vout_before1 avg v(vout) from=380u to=400u
meas tran vin_before1 avg v(vin) from=380u to=400u
meas tran vin_after1 avg v(vin) from=420u to=440u
let level1 = vout_before1 + (vin_after1 - vin_before1) / 2
meas tran t50_code1 when v(vout)=$&level1 rise=1 from=400.5u
meas tran vout_before2 avg v(vout) from=680u to=700u
meas tran vin_before2 avg v(vin) from=680u to=700u
meas tran vin_after2 avg v(vin) from=720u to=740u
let level2 = vout_before2 + (vin_after2 - vin_before2) / 2
meas tran t50_code2 when v(vout)=$&level2 fall=1 from=700.5u
let delay1 = t50_code1 - 400.5u
let delay2 = t50_code2 - 700.5u
let k_ratio = delay2 / delay1
let k_ratio_error_pct = 100 * abs(k_ratio / 1.5 - 1)
print k_ratio k_ratio_error_pct

* SETTLED DC ERROR
meas tran vout_end avg v(vout) from=0.95m to=1m
meas tran vin_end avg v(vin) from=0.95m to=1m
let dc_error_mv = 1e3 * abs(vout_end - vin_end)
print dc_error_mv
.endc
.end
