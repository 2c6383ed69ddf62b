* sprit_dco_bias with pull-down and pull-up probe stages, codes 0 to 4
* Five operating points a corner: 5 s for both corners with signoff sim -j 2 on this machine, 2026-12-20.

.param code=0                 $ tune code, stepped by alterparam

VDD vdd 0 {vdd}
VT0 t0 0 {code > 0 ? vdd : 0}
VT1 t1 0 {code > 1 ? vdd : 0}
VT2 t2 0 {code > 2 ? vdd : 0}
VT3 t3 0 {code > 3 ? vdd : 0}

XB t0 t1 t2 t3 vbn vbp vdd 0 sprit_dco_bias

* PROBES, Y HELD AT VDD/2
VYD yd 0 {vdd/2}
XPD vdd t0 t1 t2 t3 yd vbn vbp vdd 0 sprit_dco_stage
VYU yu 0 {vdd/2}
XPU 0 t0 t1 t2 t3 yu vbn vbp vdd 0 sprit_dco_stage

.control
set num_threads=1

* kept in the constants plot, which every later plot can reach
let worst = 0
foreach code 0 1 2 3 4
  let pd{$code} = 0
end

foreach code 0 1 2 3 4
  alterparam code=$code
  reset
  op

  let pd_ua_code{$code} = -i(VYD) * 1e6
  let pu_ua_code{$code} = i(VYU) * 1e6
  let vbn_code{$code}_v = v(vbn)
  let vbp_code{$code}_v = v(vbp)
  print pd_ua_code{$code}
  print pu_ua_code{$code}
  print vbn_code{$code}_v
  print vbp_code{$code}_v

  let const.pd{$code} = -i(VYD)
  let balance = 100 * abs(i(VYU) / -i(VYD) - 1)
  let worst = const.worst
  if balance > worst
    let const.worst = balance
  end
end

setplot const
let balance_pct = worst
let step1_pct = 100 * (pd1 - pd0) / pd0
let step2_pct = 100 * (pd2 - pd1) / pd0
let step3_pct = 100 * (pd3 - pd2) / pd0
let step4_pct = 100 * (pd4 - pd3) / pd0
print balance_pct
print step1_pct
print step2_pct
print step3_pct
print step4_pct
.endc

.end
