* DCO frequency at each tune code, and the reference ring, on sprit_demo
* Six transients a corner. On the RC-extracted block one time point takes about 0.3 s with KLU, so a corner
* takes about an hour on one core; too slow for CI, so this bench runs by make demo-benches (signoff/demo.toml).

.param code=0 ref=0              $ tune code 0 to 4; ref=1 runs the reference ring with the DCO stopped
.param enable=100p edge=20p      $ EN or REF_EN rises at enable, over edge
.param cout=20f                  $ load on DCO_OUT and REF_OUT

* The maximum time step is about a hundredth of the slow corner's period on the extracted block,
* which makes each period about 0.12% long (12 (tmax/period)^2, fitted to runs at 1 to 40 ps). Each
* run ends after about nine periods of the slow corner (code 0: 7.9 ns, code 4: 2.6 ns, reference
* ring: 0.71 ns on the extracted block), which holds the script's three start-up and four measured
* periods.
.csparam tmax0=70p tmax1=40p tmax2=30p tmax3=25p tmax4=22p tmaxref=6p
.csparam stop0=72n stop1=42n stop2=32n stop3=27n stop4=24n stopref=8n

* Each run starts from the operating point with EN = 0, where the start stage holds every ring node
* at a rail.
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 {enable} 0 {enable+edge} {vdd*(1-ref)})
VREF ref_en 0 PWL(0 0 {enable} 0 {enable+edge} {vdd*ref})
VT0 t0 0 {code>0.5 ? vdd : 0}
VT1 t1 0 {code>1.5 ? vdd : 0}
VT2 t2 0 {code>2.5 ? vdd : 0}
VT3 t3 0 {code>3.5 ? vdd : 0}
VSTART start 0 0
VSTOP stop 0 0

XDEMO start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 en t0 t1 t2 t3 dco_out ref_en ref_out vdd 0
+ sprit_demo
CDCO dco_out 0 {cout}
CREF ref_out 0 {cout}

.save v(dco_out) v(ref_out)

* KLU solves the extracted block's matrix several times faster than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames

tran $&tmax0 $&stop0 0 $&tmax0
wrdata dco_code0.txt v(dco_out)
destroy all

alterparam code=1
reset
tran $&tmax1 $&stop1 0 $&tmax1
wrdata dco_code1.txt v(dco_out)
destroy all

alterparam code=2
reset
tran $&tmax2 $&stop2 0 $&tmax2
wrdata dco_code2.txt v(dco_out)
destroy all

alterparam code=3
reset
tran $&tmax3 $&stop3 0 $&tmax3
wrdata dco_code3.txt v(dco_out)
destroy all

alterparam code=4
reset
tran $&tmax4 $&stop4 0 $&tmax4
wrdata dco_code4.txt v(dco_out)
destroy all

* reference ring, DCO stopped
alterparam code=0
alterparam ref=1
reset
tran $&tmaxref $&stopref 0 $&tmaxref
wrdata dco_ref.txt v(ref_out)
.endc

.end
