olpf_bias start-up from a fast and a slow supply ramp
.param vdd=1.8

* SUPPLIES
vfast supply_fast 0 pwl(0 0 10u 0 11u {vdd})
vslow supply_slow 0 pwl(0 0 10u 0 1.01m {vdd})
vfast_bias supply_fast bias_fast 0
vslow_bias supply_slow bias_slow 0

* BIAS UNDER TEST
xfast bias_fast 0 nb_fast pb_fast olpf_bias
xslow bias_slow 0 nb_slow pb_slow olpf_bias

* IB PROBES
* An NB unit copies Ib the way every block does.
vfast_copy supply_fast copy_fast 0
vslow_copy supply_slow copy_slow 0
xcopy_fast copy_fast nb_fast 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_slow copy_slow nb_slow 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save supply_fast supply_slow nb_fast pb_fast nb_slow pb_slow i(vfast_copy) i(vslow_copy) @m.xfast.xst.msky130_fd_pr__nfet_01v8[id] @m.xslow.xst.msky130_fd_pr__nfet_01v8[id] @m.xfast.xsn.msky130_fd_pr__nfet_01v8[id] @m.xslow.xsn.msky130_fd_pr__nfet_01v8[id] i(vfast_bias) i(vslow_bias)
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
let start_fast = @m.xfast.xst.msky130_fd_pr__nfet_01v8[id][length(time)-1] + @m.xfast.xsn.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let start_slow = @m.xslow.xst.msky130_fd_pr__nfet_01v8[id][length(time)-1] + @m.xslow.xsn.msky130_fd_pr__nfet_01v8[id][length(time)-1]
let idd_fast = i(vfast_bias)[length(time)-1]
let idd_slow = i(vslow_bias)[length(time)-1]
let ib_expected = 0.42e-6*($temp + 273.15)/300
echo "settle_us = $&settle"
echo "settle_fast_ramp_us = $&settle_fast"
echo "settle_slow_ramp_us = $&settle_slow"
let ib_ua = 1e6*final_fast
let ib_slow_ramp_ua = 1e6*final_slow
let start_na = 1e9*max(start_fast, start_slow)
let idd_ua = 1e6*max(idd_fast, idd_slow)
let nb_v = nb_fast[length(time)-1]
let pb_v = pb_fast[length(time)-1]
echo "ib_ua = $&ib_ua"
echo "ib_slow_ramp_ua = $&ib_slow_ramp_ua"
echo "startup_branch_na = $&start_na"
echo "bias_idd_ua = $&idd_ua"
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
