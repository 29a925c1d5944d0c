* olpf blocks at one corner: port admittances, noise and bank admittances for the model
.param vin_ofs=0 code=0 trim=12

* CONVEYOR WITH R1
* Y, ZP and ZN with the far end of R1 are held, so X is the only free node and sits where the
* filter puts it. The X source injects a current to read r_x.
vccy ccii_y 0 dc {vdd/2+vin_ofs} ac 0
vcczp ccii_zp 0 dc {vdd/2} ac 0
vccvout ccii_vout 0 dc {vdd/2+vin_ofs} ac 0
iccx 0 ccii_x dc 0 ac 0
xccii ccii_y ccii_x ccii_zp ccii_vout vdd 0 nbc pbc olpf_ccii
xr1 ccii_x ccii_vout trim0 trim1 trim2 trim3 trim4 vmid vdd 0 olpf_r1_trim
xbiasc vdd 0 nbc pbc trim0 trim1 trim2 trim3 trim4 olpf_bias_trim
hccnoisezp ccn_zp 0 vcczp 1
hccnoisevout ccn_vout 0 vccvout 1
hccnoisesum ccn_sum 0 poly(2) vcczp vccvout 0 1 1
xibc nbc isensec 0 olpf_ib_probe
vibc isensec 0 {vdd/2}

* TRANSCONDUCTOR
* INN sits on the held VMID.
votainp ota_inp 0 dc {vdd/2} ac 0
votaoutp ota_outp 0 dc {vdd/2+vin_ofs} ac 0
votaoutn ota_outn 0 dc {vdd/2+vin_ofs} ac 0
xota ota_inp vmid ota_outp ota_outn vdd 0 nbo olpf_ota
xbiaso vdd 0 nbo pbo trim0 trim1 trim2 trim3 trim4 olpf_bias_trim
xibo nbo isenseo 0 olpf_ib_probe
vibo isenseo 0 {vdd/2}
hotanoisep otan_p 0 votaoutp 1
hotanoisen otan_n 0 votaoutn 1
hotanoisesum otan_sum 0 poly(2) votaoutp votaoutn 0 1 1

* INPUT RESISTOR
vrin r_in 0 dc {vdd/2+vin_ofs} ac 0
vrn1 r_n1 0 dc {vdd/2+vin_ofs} ac 0
xr r_in r_n1 trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_r
xtrim trim0 trim1 trim2 trim3 trim4 vdd 0 olpf_trim_levels trim={trim}

* R1 ALONE
* One copy carries 10 mV for its value, the other is open behind 1 pF for the noise check.
vr1da r1d_a 0 dc {vdd/2+0.01}
vr1db r1d_b 0 dc {vdd/2}
xr1value r1d_a r1d_b trim0 trim1 trim2 trim3 trim4 vmid vdd 0 olpf_r1_trim
vr1a r1_a 0 dc {vdd/2} ac 0
xr1check r1_a r1_b trim0 trim1 trim2 trim3 trim4 vmid vdd 0 olpf_r1_trim
cr1check r1_b 0 1p

* BANKS
* The C_L and C_S instances are copied from olpf_core and olpf_analog into block_parts.spice,
* with the extracted capacitors that fall inside the blocks.
vcl cl_top 0 dc {vdd/2} ac 0
vcs cs_top 0 dc {vdd/2+vin_ofs} ac 0
vmid vmid 0 dc {vdd/2}

* The off C_S groups wait at the follower's output, which sits at the DC level of VOUT.
vfollow follow 0 dc {vdd/2+vin_ofs} ac 0
xcode conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_code_levels code={code}

vdd vdd 0 {vdd}
xk kelvin 0 olpf_kelvin

.control
save all
op

* BIAS GUARD
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
if -i(vibc) < ib_floor
  echo "ERROR: conveyor bias current is below half of its expected value"
end
if -i(vibo) < ib_floor
  echo "ERROR: transconductor bias current is below half of its expected value"
end
let ib_ua = -i(vibc) * 1e6
let r1_ohm = 0.01 / -i(vr1da)
print ib_ua r1_ohm

* PORT SWEEPS
* One network node is driven at a time in every block (VIN, N1, VC, VOUT, then a current into X).
* Currents are counted into the block.
set wr_singlescale
set wr_vecnames
foreach node 0 1 2 3 4
  alter vrin acmag=0
  alter vccy acmag=0
  alter votaoutn acmag=0
  alter vrn1 acmag=0
  alter vcczp acmag=0
  alter votainp acmag=0
  alter vccvout acmag=0
  alter votaoutp acmag=0
  alter iccx acmag=0
  if $node eq 0
    alter vrin acmag=1
  end
  if $node eq 1
    alter vccy acmag=1
    alter votaoutn acmag=1
    alter vrn1 acmag=1
  end
  if $node eq 2
    alter vcczp acmag=1
    alter votainp acmag=1
  end
  if $node eq 3
    alter vccvout acmag=1
    alter votaoutp acmag=1
  end
  if $node eq 4
    alter iccx acmag=1
  end
  ac dec 50 1 100meg
  let re_r_vin = -real(i(vrin))
  let im_r_vin = -imag(i(vrin))
  let re_r_n1 = -real(i(vrn1))
  let im_r_n1 = -imag(i(vrn1))
  let re_cc_n1 = -real(i(vccy))
  let im_cc_n1 = -imag(i(vccy))
  let re_cc_vc = -real(i(vcczp))
  let im_cc_vc = -imag(i(vcczp))
  let re_cc_vout = -real(i(vccvout))
  let im_cc_vout = -imag(i(vccvout))
  let re_ota_n1 = -real(i(votaoutn))
  let im_ota_n1 = -imag(i(votaoutn))
  let re_ota_vc = -real(i(votainp))
  let im_ota_vc = -imag(i(votainp))
  let re_ota_vout = -real(i(votaoutp))
  let im_ota_vout = -imag(i(votaoutp))
  let re_vx = real(v(ccii_x))
  let im_vx = imag(v(ccii_x))
  wrdata sweep{$node}.dat re_r_vin im_r_vin re_r_n1 im_r_n1 re_cc_n1 im_cc_n1 re_cc_vc im_cc_vc re_cc_vout im_cc_vout re_ota_n1 im_ota_n1 re_ota_vc im_ota_vc re_ota_vout im_ota_vout re_vx im_vx
end
alter iccx acmag=0

* NOISE
* Short-circuit noise currents at the held ports, read through noiseless 1 Ohm transresistances.
* Each pair is also read as a sum for its correlation. Plots are numbered across analyses, so
* each noise run starts from none and finds its spectra in noise1.
alter vccy acmag=1
foreach output ccn_zp ccn_vout ccn_sum otan_p otan_n otan_sum
  destroy all
  noise v($output) vccy dec 50 1 100meg
  setplot noise1
  let density = onoise_spectrum
  wrdata noise_{$output}.dat density
end
alter vccy acmag=0
alter vr1a acmag=1
destroy all
noise v(r1_b) vr1a lin 1 10 10
setplot noise1
let r1_noise_v2 = onoise_spectrum^2
print r1_noise_v2
alter vr1a acmag=0

* BANK ADMITTANCES
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  alter vcl acmag=1
  alter vcs acmag=1
  op
  ac dec 50 1 100meg
  let re_cl = -real(i(vcl))
  let im_cl = -imag(i(vcl))
  let re_cs = -real(i(vcs))
  let im_cs = -imag(i(vcs))
  wrdata bank_code{$k}.dat re_cl im_cl re_cs im_cs
end
echo "blocks done"
.endc
.end
