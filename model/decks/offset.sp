* olpf conveyor and transconductor DC errors under mismatch for the model offset
.param vin_ofs=0 trim=12
* Mismatch is switched on over the header's setting, and every device instance draws its own.
.param MC_MM_SWITCH=1

* ONE SAMPLE
* Every port is held at its quiescent voltage with Y equal to the far end of R1, so each source
* reads the error current that its port would put into the filter. Each copy has its own bias
* and its own mismatch draw.
.subckt model_offset_sample VDD VSS
vy y VSS dc {vdd/2+vin_ofs}
vzp zp VSS dc {vdd/2}
vvout vout VSS dc {vdd/2+vin_ofs}
xccii y x zp vout VDD VSS nb pb olpf_ccii
xr1 x vout t0 t1 t2 t3 t4 well VDD VSS olpf_r1_trim
vwell well VSS dc {vdd/2}
vinp inp VSS dc {vdd/2}
voutp outp VSS dc {vdd/2+vin_ofs}
voutn outn VSS dc {vdd/2+vin_ofs}
xota inp inp outp outn VDD VSS nb olpf_ota
xbias VDD VSS nb pb t0 t1 t2 t3 t4 olpf_bias_trim
xtrim t0 t1 t2 t3 t4 VDD VSS olpf_trim_levels trim={trim}
xib nb isense VSS olpf_ib_probe
vib isense VSS {vdd/2}
.ends

vdd vdd 0 {vdd}
xk kelvin 0 olpf_kelvin
@SAMPLES@

.control
op
let ib_floor = 0.5 * 0.42e-6 * v(kelvin) / 300.15
@PRINTS@
echo "offset done"
.endc
.end
