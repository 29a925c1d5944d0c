* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param vdd=1.8
.param vin_ofs=0.0
* olpf response at codes 0 to 7
.param vdd=1.8 vin_ofs=0 code=0 trim=12
.control
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
end
.endc
.param vdd=1.8
.param vin_ofs=0.0
.param signoff_spare0=0 signoff_spare1=0
.end
