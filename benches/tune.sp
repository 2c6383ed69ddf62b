* DCO code steps with the ring running, chained in one transient, on sprit_demo
* One transient a corner of about 220 ns, about 11,000 time points at about 0.3 s each on the RC-extracted
* block, so about an hour a corner on one core; too slow for CI, so this bench runs by make demo-benches
* (signoff/demo.toml). Not yet run on the extracted block with these segments.

* The maximum time step is a 34th of the shortest period (code 4 at typ), which makes a period at
* most 1% long (12 (tmax/period)^2, fitted to runs at 1 to 40 ps); the error is nearly the same for
* every period of one code, so it moves neither the settling time nor a wrong-way period beyond the
* old settled period.
.param tmax=20p
.param enable=100p edge=20p      $ EN rises at enable; every EN and code edge takes edge
.param cout=20f                  $ load on DCO_OUT and REF_OUT

* Each segment holds 10 ns of settling and four settled periods of its last code at the slow
* corner on the extracted block (code 0: 7.9 ns, code 1: 4.6 ns, code 3: 2.9 ns, code 4: 2.6 ns,
* from the dco bench). A step that has not settled within its segment has no settled window, so the
* script fails it: the bench can read a settling time up to about 10 ns, half the 20 ns limit, and
* a slower step fails rather than passes.
.param step01={enable+42n}       $ code 0 to 1
.param step10={step01+29n}       $ code 1 to 0
.param step04={step10+42n}       $ code 0 to 4
.param step40={step04+21n}       $ code 4 to 0
.param step03={step40+42n}       $ code 0 to 3, which is not judged
.param step34={step03+22n}       $ code 3 to 4
.param stop={step34+21n}

VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 {enable} 0 {enable+edge} {vdd})
VREF ref_en 0 0
VSTART start 0 0
VSTOP stop 0 0

* CODE STEPS, THERMOMETER
VT0 t0 0 PWL(0 0 {step01} 0 {step01+edge} {vdd} {step10} {vdd} {step10+edge} 0 {step04} 0 {step04+edge} {vdd}
+ {step40} {vdd} {step40+edge} 0 {step03} 0 {step03+edge} {vdd})
VT1 t1 0 PWL(0 0 {step04} 0 {step04+edge} {vdd} {step40} {vdd} {step40+edge} 0 {step03} 0 {step03+edge} {vdd})
VT2 t2 0 PWL(0 0 {step04} 0 {step04+edge} {vdd} {step40} {vdd} {step40+edge} 0 {step03} 0 {step03+edge} {vdd})
VT3 t3 0 PWL(0 0 {step04} 0 {step04+edge} {vdd} {step40} {vdd} {step40+edge} 0 {step34} 0 {step34+edge} {vdd})

XDEMO start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 en t0 t1 t2 t3 dco_out ref_en ref_out vdd 0
+ sprit_demo
CDCO dco_out 0 {cout}
CREF ref_out 0 {cout}

.save v(dco_out) v(xdemo.vbn) v(xdemo.vbp) v(t0) v(t1) v(t2) v(t3)
.tran {tmax} {stop} 0 {tmax}

* KLU solves the extracted block's matrix several times faster than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
run
wrdata tune.txt v(dco_out) v(xdemo.vbn) v(xdemo.vbp) v(t0) v(t1) v(t2) v(t3)
.endc

.end
