* sprit_tdc_delay in a line with its tap load
* One transient a corner: 6 s for both corners with signoff sim -j 2 on this machine, 2026-12-20.

.param slew=40p               $ input ramp, 10% to 90%
.param ramp={slew/0.8}
.param tmax={slew/50}         $ maximum time step
.param edge1=100p edge2=1.1n stop=2.1n
.csparam half={vdd/2}         $ for meas, which sees no .param
.csparam low={0.1*vdd} high={0.9*vdd}
.param cdpin=1.5f             $ flip-flop D stand-in

* The tap wire is the largest tap net of the routed demonstrator (tap_11, 1.61 fF, of which 0.24 fF
* couples to a quiet flip-flop output), from OpenRCX with the platform's rcx_patterns.rules on
* build/demo/6_final.odb. It is taken as grounded.
.param cwire=1.61f

VDD vdd 0 {vdd}
VIN in 0 PWL(0 0 {edge1} 0 {edge1+ramp} {vdd} {edge2} {vdd} {edge2+ramp} 0)

* LINE
X1 in t1 vdd 0 sprit_tdc_delay
X2 t1 t2 vdd 0 sprit_tdc_delay
X3 t2 t3 vdd 0 sprit_tdc_delay
X4 t3 t4 vdd 0 sprit_tdc_delay
X5 t4 t5 vdd 0 sprit_tdc_delay
X6 t5 t6 vdd 0 sprit_tdc_delay
X7 t6 t7 vdd 0 sprit_tdc_delay
X8 t7 t8 vdd 0 sprit_tdc_delay
X9 t8 t9 vdd 0 sprit_tdc_delay
X10 t9 t10 vdd 0 sprit_tdc_delay

* TAP LOADS
C1 t1 0 {cdpin+cwire}
C2 t2 0 {cdpin+cwire}
C3 t3 0 {cdpin+cwire}
C4 t4 0 {cdpin+cwire}
C5 t5 0 {cdpin+cwire}
C6 t6 0 {cdpin+cwire}
C7 t7 0 {cdpin+cwire}
C8 t8 0 {cdpin+cwire}
C9 t9 0 {cdpin+cwire}
C10 t10 0 {cdpin+cwire}

.tran {tmax} {stop} 0 {tmax}

.control
set num_threads=1
run

* fifth cell: t5 falls at the first edge and rises at the second
meas tran t_fall trig v(t4) val=$&half rise=1 targ v(t5) val=$&half fall=1
meas tran t_rise trig v(t4) val=$&half fall=1 targ v(t5) val=$&half rise=1

* input edges of the fifth cell, 10% to 90%
meas tran s_rise trig v(t4) val=$&low rise=1 targ v(t4) val=$&high rise=1
meas tran s_fall trig v(t4) val=$&high fall=1 targ v(t4) val=$&low fall=1

let rise_ps = t_rise * 1e12
let fall_ps = t_fall * 1e12
let mismatch_pct = 100 * abs(t_rise - t_fall) / ((t_rise + t_fall) / 2)
let input_rise_ps = s_rise * 1e12
let input_fall_ps = s_fall * 1e12
print rise_ps
print fall_ps
print mismatch_pct
print input_rise_ps
print input_fall_ps
.endc

.end
