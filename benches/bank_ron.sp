olpf_bank switch resistance, code capacitance and off leakage
.param vdd=1.8
.param trim=0

* SUPPLIES AND CONTROL
VDD vdd 0 {vdd} ac 0
VHOLD vmid 0 {vdd/2}
VCONN0 conn0 0 0
VCONN1 conn1 0 0
VCONN2 conn2 0 0
VHOLD0 hold0 0 {vdd}
VHOLD1 hold1 0 {vdd}
VHOLD2 hold2 0 {vdd}

* DEVICE UNDER TEST
* TOP is forced by a source, and its current gives the admittance of the bank.
VTOP top 0 {vdd/2} ac 1
XDUT top vmid vmid conn0 conn1 conn2 hold0 hold1 hold2 vdd 0 olpf_bank trim_pf={trim}

* REFERENCE UNIT
* A lone unit gives the bare MIM value, so code 0 less this is what the switches add at TOP.
VREF ref 0 {vdd/2} ac 1
XREF ref vmid olpf_bank_unit trim_pf={trim}

.control
op
let vdd_v = v(vdd)
set vddv = "$&vdd_v"

* CAPACITANCE PER CODE AT MID-RAIL
set cdd_worst = 0
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  let c0 = b0*$vddv
  let c1 = b1*$vddv
  let c2 = b2*$vddv
  let h0 = (1 - b0)*$vddv
  let h1 = (1 - b1)*$vddv
  let h2 = (1 - b2)*$vddv
  alter vconn0 dc = $&c0
  alter vconn1 dc = $&c1
  alter vconn2 dc = $&c2
  alter vhold0 dc = $&h0
  alter vhold1 dc = $&h1
  alter vhold2 dc = $&h2
  ac lin 1 10e3 10e3
  let cap = -imag(i(vtop))/(2*pi*10e3)*1e12
  echo "cap_code{$code}_pf = $&cap"
  if $code = 0
    let cpar_top_ff = cap*1e3 + imag(i(vref))/(2*pi*10e3)*1e15
    print cpar_top_ff
  end
  alter vtop acmag = 0
  alter vdd acmag = 1
  ac lin 1 10e3 10e3
  let cdd = abs(imag(i(vtop)))/(2*pi*10e3)
  if cdd > $cdd_worst
    set cdd_worst = "$&cdd"
  end
  alter vtop acmag = 1
  alter vdd acmag = 0
end
let cdd_top_ff = $cdd_worst*1e15
print cdd_top_ff

* SWITCH TIME CONSTANT AND LEAKAGE OVER THE TOP SWEEP
* Each group is closed alone, and the all-open admittance at the same TOP voltage is
* subtracted, which leaves Ron in series with the group capacitance.
set ron_c_worst = 0
set leak_worst = 0
foreach vtop 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
  alter vtop dc = $vtop
  alter vconn0 dc = 0
  alter vconn1 dc = 0
  alter vconn2 dc = 0
  alter vhold0 dc = $vddv
  alter vhold1 dc = $vddv
  alter vhold2 dc = $vddv
  op
  let leak = abs(i(vtop))
  if leak > $leak_worst
    set leak_worst = "$&leak"
  end
  ac lin 1 1e6 1e6
  let y_open = -i(vtop)
  let y_open_re = real(y_open)
  set y_open_re = "$&y_open_re"
  let y_open_im = imag(y_open)
  set y_open_im = "$&y_open_im"
  foreach group 0 1 2
    alter vconn{$group} dc = $vddv
    alter vhold{$group} dc = 0
    ac lin 1 1e6 1e6
    let y_group = -i(vtop) - $y_open_re - j($y_open_im)
    let z_group = 1/y_group
    let ron_c = -real(z_group)/(2*pi*1e6*imag(z_group))
    if ron_c > $ron_c_worst
      set ron_c_worst = "$&ron_c"
    end
    alter vconn{$group} dc = 0
    alter vhold{$group} dc = $vddv
  end
end
let ron_c_us = $ron_c_worst*1e6
let leak_na = $leak_worst*1e9
print ron_c_us leak_na
.endc
.end
