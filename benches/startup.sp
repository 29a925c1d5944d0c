olpf_bias start-up from a fast and a slow supply ramp, inside the analog IP
.param vdd=1.8 trim=12
.include lib/olpf_bench.spice
.include ../cells/olpf_analog.spice
.include ../cells/olpf_core.spice

* SUPPLIES
vfast supply_fast 0 pwl(0 0 10u 0 11u {vdd})
vslow supply_slow 0 pwl(0 0 10u 0 1.01m {vdd})
vfast_ip supply_fast ip_fast 0
vslow_ip supply_slow ip_slow 0

* IP UNDER TEST
* NB and PB carry every gate that hangs on them in use, so each ramp starts a whole analog IP at
* code 0, the code that reset gives. VIN sits at mid-rail of its own ramp through 1 kOhm.
efast vin_src_fast 0 supply_fast 0 0.5
eslow vin_src_slow 0 supply_slow 0 0.5
rfast vin_src_fast vin_fast 1k
rslow vin_src_slow vin_slow 1k
xfast vin_fast vout_fast conn0_fast conn1_fast conn2_fast hold0_fast hold1_fast hold2_fast trim0_fast trim1_fast trim2_fast trim3_fast trim4_fast ip_fast 0 olpf_analog
xslow vin_slow vout_slow conn0_slow conn1_slow conn2_slow hold0_slow hold1_slow hold2_slow trim0_slow trim1_slow trim2_slow trim3_slow trim4_slow ip_slow 0 olpf_analog
cfast vout_fast 0 1p
cslow vout_slow 0 1p

* CODE 0 AND TRIM
xc0f 0 0 0 ip_fast ip_fast conn0_fast sky130_fd_sc_hd__buf_2
xc1f 0 0 0 ip_fast ip_fast conn1_fast sky130_fd_sc_hd__buf_2
xc2f 0 0 0 ip_fast ip_fast conn2_fast sky130_fd_sc_hd__buf_2
xh0f ip_fast 0 0 ip_fast ip_fast hold0_fast sky130_fd_sc_hd__buf_2
xh1f ip_fast 0 0 ip_fast ip_fast hold1_fast sky130_fd_sc_hd__buf_2
xh2f ip_fast 0 0 ip_fast ip_fast hold2_fast sky130_fd_sc_hd__buf_2
xc0s 0 0 0 ip_slow ip_slow conn0_slow sky130_fd_sc_hd__buf_2
xc1s 0 0 0 ip_slow ip_slow conn1_slow sky130_fd_sc_hd__buf_2
xc2s 0 0 0 ip_slow ip_slow conn2_slow sky130_fd_sc_hd__buf_2
xh0s ip_slow 0 0 ip_slow ip_slow hold0_slow sky130_fd_sc_hd__buf_2
xh1s ip_slow 0 0 ip_slow ip_slow hold1_slow sky130_fd_sc_hd__buf_2
xh2s ip_slow 0 0 ip_slow ip_slow hold2_slow sky130_fd_sc_hd__buf_2
xtrimf trim0_fast trim1_fast trim2_fast trim3_fast trim4_fast ip_fast 0 olpf_trim_levels trim={trim}
xtrims trim0_slow trim1_slow trim2_slow trim3_slow trim4_slow ip_slow 0 olpf_trim_levels trim={trim}

* IB PROBES
* One more NB unit copies Ib, and its drain supply reads the current.
vfast_copy supply_fast copy_fast 0
vslow_copy supply_slow copy_slow 0
xcopy_fast copy_fast xfast.xfilter.nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_slow copy_slow xslow.xfilter.nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save supply_fast supply_slow xfast.xfilter.nb xfast.xfilter.pb i(vfast_copy) i(vslow_copy) @m.xfast.xfilter.xbias.xst.msky130_fd_pr__nfet_01v8[id] @m.xslow.xfilter.xbias.xst.msky130_fd_pr__nfet_01v8[id] @m.xfast.xfilter.xbias.xsn.msky130_fd_pr__nfet_01v8[id] @m.xslow.xfilter.xbias.xsn.msky130_fd_pr__nfet_01v8[id] i(vfast_ip) i(vslow_ip)
tran 0.1u 1.5m 0 1u
let t90_fast = 10u + 0.9*1u
let t90_slow = 10u + 0.9*1m
let final_fast = i(vfast_copy)[length(time)-1]
let final_slow = i(vslow_copy)[length(time)-1]
let out_fast = abs(i(vfast_copy) - final_fast) gt 0.05*final_fast
let out_slow = abs(i(vslow_copy) - final_slow) gt 0.05*final_slow
let last_fast = vecmax(out_fast*time)
let last_slow = vecmax(out_slow*time)
let settle_fast = 1e6*(last_fast - t90_fast)
let settle_slow = 1e6*(last_slow - t90_slow)
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
let settle = settle_fast
if settle_slow > settle
  let settle = settle_slow
end
let start_fast = @m.xfast.xfilter.xbias.xst.msky130_fd_pr__nfet_01v8[id][length(time)-1] + @m.xfast.xfilter.xbias.xsn.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let start_slow = @m.xslow.xfilter.xbias.xst.msky130_fd_pr__nfet_01v8[id][length(time)-1] + @m.xslow.xfilter.xbias.xsn.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let idd_fast = i(vfast_ip)[length(time)-1]
let idd_slow = i(vslow_ip)[length(time)-1]
let ib_expected = 0.42e-6*($temp + 273.15)/300
echo "settle_us = $&settle"
echo "settle_fast_ramp_us = $&settle_fast"
echo "settle_slow_ramp_us = $&settle_slow"
let ib_ua = 1e6*final_fast
let ib_slow_ramp_ua = 1e6*final_slow
let start_na = 1e9*max(start_fast, start_slow)
let idd_ua = 1e6*max(idd_fast, idd_slow)
let nb_v = xfast.xfilter.nb[length(time)-1]
let pb_v = xfast.xfilter.pb[length(time)-1]
echo "ib_ua = $&ib_ua"
echo "ib_slow_ramp_ua = $&ib_slow_ramp_ua"
echo "startup_branch_na = $&start_na"
echo "ip_idd_ua = $&idd_ua"
echo "nb_v = $&nb_v"
echo "pb_v = $&pb_v"
if final_fast < 0.5*ib_expected
  echo "ERROR: Ib after the 1 us ramp is below half of the expected value"
end
if final_slow < 0.5*ib_expected
  echo "ERROR: Ib after the 1 ms ramp is below half of the expected value"
end
if start_fast > 0.01*final_fast
  echo "ERROR: start-up branch still on after the 1 us ramp"
end
if start_slow > 0.01*final_slow
  echo "ERROR: start-up branch still on after the 1 ms ramp"
end
.endc
.end
