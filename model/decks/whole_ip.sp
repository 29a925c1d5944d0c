* olpf whole IP at codes 0 to 7 for the model comparison
.param vin_ofs=0 code=0 trim=12

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2+vin_ofs} ac 1
rsrc src vin 1k
xdut vin vout conn0 conn1 conn2 hold0 hold1 hold2 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_analog
cload vout 0 1p
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}
xib xdut.xfilter.nb isense 0 olpf_ib_probe
vib isense 0 {vdd/2}
xk kelvin 0 olpf_kelvin

.control
save vout
set wr_singlescale
set wr_vecnames
let run_noise = 0

* ONE CODE AT A TIME
* One IP is stepped through the codes, since eight IPs in one deck hold about 2 GB.
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  op

  * BIAS GUARD
  let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
  let ib = -i(vib)
  if ib < ib_floor
    echo "ERROR: bias current of code $k is below half of its expected value"
  end

  ac dec 100 100 1meg
  meas ac gain_dc$k find vdb(vout) at=100
  let level = gain_dc$k - 3
  meas ac fc$k when vdb(vout)=$&level fall=1
  let re_vout = real(v(vout))
  let im_vout = imag(v(vout))
  wrdata ip_code{$k}.dat re_vout im_vout

  * NOISE AT CODES 0 AND 7
  if run_noise
    if $k eq 0 or $k eq 7
      destroy all
      noise v(vout) vin dec 20 1 1meg
      setplot noise1
      let ip_noise = onoise_spectrum
      wrdata ip_noise_code{$k}.dat ip_noise
    end
  end
end
echo "whole ip done"
.endc
.end
