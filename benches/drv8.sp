* sprit_clkdrv_8 against sg13g2_buf_8 into 100 fF
* One transient a corner: 8 s for both corners with signoff sim -j 2 on this machine, 2026-12-20.

.param slew=40p               $ input ramp, 10% to 90%
.param ramp={slew/0.8}
.param tmax={slew/50}         $ maximum time step
.param edge1=100p edge2=1.1n stop=2.1n
.param cload=100f
.csparam half={vdd/2}         $ for meas, which sees no .param
.csparam edge2cs={edge2} stopcs={stop}

VDD vdd 0 {vdd}
VIN in 0 PWL(0 0 {edge1} 0 {edge1+ramp} {vdd} {edge2} {vdd} {edge2+ramp} 0)

* DELAY, EACH CELL FROM ITS OWN sg13g2_inv_1
XID ad in vdd 0 sg13g2_inv_1
XD ad xd vdd 0 sprit_clkdrv_8
CD xd 0 {cload}
XIB ab in vdd 0 sg13g2_inv_1
XB xb ab vdd 0 sg13g2_buf_8
CB xb 0 {cload}

* INPUT CHARGE, EACH CELL STRAIGHT FROM A RAMP
VCD cd 0 PWL(0 0 {edge1} 0 {edge1+ramp} {vdd} {edge2} {vdd} {edge2+ramp} 0)
XCD cd cxd vdd 0 sprit_clkdrv_8
CCD cxd 0 {cload}
VCB cb 0 PWL(0 0 {edge1} 0 {edge1+ramp} {vdd} {edge2} {vdd} {edge2+ramp} 0)
XCB cxb cb vdd 0 sg13g2_buf_8
CCB cxb 0 {cload}

.tran {tmax} {stop} 0 {tmax}

.control
set num_threads=1
run

* A falls at the first edge and rises at the second
meas tran d_fall trig v(ad) val=$&half fall=1 targ v(xd) val=$&half fall=1
meas tran d_rise trig v(ad) val=$&half rise=1 targ v(xd) val=$&half rise=1
meas tran b_fall trig v(ab) val=$&half fall=1 targ v(xb) val=$&half fall=1
meas tran b_rise trig v(ab) val=$&half rise=1 targ v(xb) val=$&half rise=1

* each window holds one edge and its settling
meas tran qd_rise integ i(VCD) from=0 to=$&edge2cs
meas tran qd_fall integ i(VCD) from=$&edge2cs to=$&stopcs
meas tran qb_rise integ i(VCB) from=0 to=$&edge2cs
meas tran qb_fall integ i(VCB) from=$&edge2cs to=$&stopcs

let rise_ratio = d_rise / b_rise
let fall_ratio = d_fall / b_fall
let cin_ratio = (abs(qd_rise) + abs(qd_fall)) / (abs(qb_rise) + abs(qb_fall))
let skew_pct = 100 * abs(d_rise - d_fall) / ((d_rise + d_fall) / 2)
let rise_ps = d_rise * 1e12
let fall_ps = d_fall * 1e12
let buf8_rise_ps = b_rise * 1e12
let buf8_fall_ps = b_fall * 1e12
print rise_ratio
print fall_ratio
print cin_ratio
print skew_pct
print rise_ps
print fall_ps
print buf8_rise_ps
print buf8_fall_ps
.endc

.end
