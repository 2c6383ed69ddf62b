* sprit_dco_stage and sprit_dco_start in a line of starved stages, codes 0 to 4
* Five transients a corner: 78 s for both corners with signoff sim -j 2 on this machine, 2026-12-20.

.param code=0                 $ tune code, stepped by alterparam
.param slew=40p               $ source ramp, 10% to 90%
.param ramp={slew/0.8}
.param tmax=5p                $ maximum time step
.param edge1=200p edge2=1.6n stop=3n
.csparam half={vdd/2}         $ for meas, which sees no .param
.csparam edge1cs={edge1} tstep={tmax} tstop={stop}

* Each ring node carries 3 fF of wire and each bias line 5 fF a stage for seven stages, the
* estimates of the pre-layout sizing. The routed ring's wiring is not known yet.
.param cwire=3f
.param cbias=35f

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VEN en 0 {vdd}
VIN in 0 PWL(0 0 {edge1} 0 {edge1+ramp} {vdd} {edge2} {vdd} {edge2+ramp} 0)
VT0 t0 0 {code > 0 ? vdd : 0}
VT1 t1 0 {code > 1 ? vdd : 0}
VT2 t2 0 {code > 2 ? vdd : 0}
VT3 t3 0 {code > 3 ? vdd : 0}

* BIAS, ON ITS OWN SUPPLY
XB t0 t1 t2 t3 vbn vbp vddb 0 sprit_dco_bias
CBN vbn 0 {cbias}
CBP vbp 0 {cbias}

* STAGE LINE
XS1 in t0 t1 t2 t3 s1 vbn vbp vdd 0 sprit_dco_stage
XS2 s1 t0 t1 t2 t3 sa vbn vbp vdd 0 sprit_dco_stage
XSD sa t0 t1 t2 t3 sy vbn vbp vdd 0 sprit_dco_stage
XS3 sy t0 t1 t2 t3 s3 vbn vbp vdd 0 sprit_dco_stage
XS4 s3 t0 t1 t2 t3 s4 vbn vbp vdd 0 sprit_dco_stage
CS1 s1 0 {cwire}
CSA sa 0 {cwire}
CSY sy 0 {cwire}
CS3 s3 0 {cwire}
CS4 s4 0 {cwire}

* START LINE
XP1 in t0 t1 t2 t3 p1 vbn vbp vdd 0 sprit_dco_stage
XP2 p1 t0 t1 t2 t3 pa vbn vbp vdd 0 sprit_dco_stage
XPD pa en t0 t1 t2 t3 py vbn vbp vdd 0 sprit_dco_start
XP3 py t0 t1 t2 t3 p3 vbn vbp vdd 0 sprit_dco_stage
XP4 p3 t0 t1 t2 t3 p4 vbn vbp vdd 0 sprit_dco_stage
CP1 p1 0 {cwire}
CPA pa 0 {cwire}
CPY py 0 {cwire}
CP3 p3 0 {cwire}
CP4 p4 0 {cwire}

.control
set num_threads=1

* kept in the constants plot, which every later plot can reach
let worst = 0

foreach code 0 1 2 3 4
  alterparam code=$code
  reset
  tran $&tstep $&tstop 0 $&tstep

  * the device's input rises at the first edge and falls at the second
  meas tran s_rise trig v(sa) val=$&half fall=1 targ v(sy) val=$&half rise=1
  meas tran s_fall trig v(sa) val=$&half rise=1 targ v(sy) val=$&half fall=1
  meas tran p_rise trig v(pa) val=$&half fall=1 targ v(py) val=$&half rise=1
  meas tran p_fall trig v(pa) val=$&half rise=1 targ v(py) val=$&half fall=1
  meas tran i_bias find i(VDDB) at=$&edge1cs

  let rise_code{$code}_ps = s_rise * 1e12
  let fall_code{$code}_ps = s_fall * 1e12
  let start_rise_code{$code}_ps = p_rise * 1e12
  let start_fall_code{$code}_ps = p_fall * 1e12
  let bias_ua_code{$code} = -i_bias * 1e6
  print rise_code{$code}_ps
  print fall_code{$code}_ps
  print start_rise_code{$code}_ps
  print start_fall_code{$code}_ps
  print bias_ua_code{$code}

  let mismatch = 100 * abs(p_rise - s_rise) / s_rise
  let worst = const.worst
  if mismatch > worst
    let const.worst = mismatch
  end
  let mismatch = 100 * abs(p_fall - s_fall) / s_fall
  let worst = const.worst
  if mismatch > worst
    let const.worst = mismatch
  end
end

let start_mismatch_pct = const.worst
print start_mismatch_pct
.endc

.end
