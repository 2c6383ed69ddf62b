sprit_dco_bias sizing
=====================

The replica bias of the DCO. It holds a replica of one stage's starving network with the same
T0..T3 and sets VBN and VBP for every stage of the ring.

- The reference is a row of rppd units from VDD to VBN: one for the base and one more, each behind
  its own pMOS switch, for every tune bit that is on. At code n it delivers (1 + n) units.
- Branch 1 is a replica pull-down (core nMOS with its gate at VDD, base leg and four switched legs),
  diode-connected at VBN. It takes the reference current, so VBN stays at one level at every code
  and the legs alone set the stage current.
- Branch 2 sets VBP. The replica pull-up legs, diode-connected at VBP through the core pMOS, feed a
  second replica pull-down on VBN, so the pull-up current equals the pull-down current.
- A MOS capacitor on each line (gate on VBN or VBP, channel on VSS or VDD) holds the lines when the
  code changes with the ring running.

Every figure here outside "After extraction" is pre-layout, from schematic netlists with the kit's
models (``cornerMOSlv.lib``, ``cornerRES.lib``) at typ_1p20V_25C and slow_1p08V_125C. The pass
marks (``bias_balance``, ``bias_step_*``, ``dco_tune_*``) come from signoff after extraction, not
from this note. Every run named below was made on 2026-12-20 on this machine, and its decks and logs
are under ``build/h4``.

Result
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Committed value
   * - res_width
     - 0.5 um
     - 0.5 um
   * - res_length
     - 26.0 um
     - 20.0 um
   * - ref_switch_pmos
     - 1.0 um
     - 1.0 um
   * - decap_nmos
     - 25.0 um
     - 0
   * - decap_pmos
     - 40.0 um
     - 0
   * - decap_length
     - 1.0 um
     - 1.0 um

The decoupling values hold with the stage change of "sprit_dco_stage sizing", section "Start stage
match". Without it the tune runs need 40 um and 60 um (section "Code steps with the ring running").
The replica devices are those of the stage, with three leg fingers. The values are not yet in
``sprit/library.py``.

Runs
----

- The bias bench, ``signoff sim build/h4/sprit_proposed.toml stage bias --schematic --out
  build/h4/sim_stage_proposed -j 2``, on the schematics in ``build/h4/cells`` (the committed cells
  with the values above and the stage change), and the same on the committed schematics with
  ``build/h4/sprit.toml`` (``--out build/h4/sim_stage``).
- DC sweeps of res_length with the same probes (``dc_bias.py``, ``dc_var.py``).
- Ring runs (``ring.py``) and tune runs (``tune.py``) of a seven-stage ring, one sprit_dco_start and
  six sprit_dco_stage, with this cell in the loop, 3 fF on every ring node and 35 fF of wire on each
  bias line (5 fF a stage).

The bias bench (``benches/bias.sp``) loads the cell with two probe stages whose Y is held at VDD/2
by a source. With A = VDD the probe's current is the pull-down current, with A = 0 the pull-up
current. It steps the code with ``alterparam`` and prints both currents and VBN and VBP at each code,
the worst balance and the four current steps.

Hand estimate of VBN
--------------------

The base unit carries I = (VDD - VBN) / R into a leg whose current rises as the square of its
overdrive ("CMOS Circuit Fundamentals", section "Voltage Transfer Characteristic", for the
saturation current). R and the leg fit come from short runs in ``build/h4``:

- R = 13.34 kOhm at typ and 14.95 kOhm at slow for one 0.5 um by 26 um unit (``rppd.py``). The sheet
  figure, 260 Ohm a square over 26 / 0.506 squares, gives 13.36 kOhm at typ.
- One 2.0 um leg at V_DS = 0.6 V: sqrt(I) fitted as a straight line in V_GS over 0.55 V to 0.70 V
  gives I = k (V_GS - V_T)^2 with k = 1013 uA/V^2 and V_T = 0.414 V at typ, and 760 uA/V^2 and
  0.397 V at slow (``leg.py``). The leg carries 54.9 uA at V_GS = 0.65 V at typ.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBN, hand
     - VBN, bias bench (code 0)
     - Unit current, hand
     - Pull-down probe current, bias bench (code 0)
   * - typ_1p20V_25C
     - 0.621 V
     - 0.632 V
     - 43.4 uA
     - 42.4 uA
   * - slow_1p08V_125C
     - 0.602 V
     - 0.619 V
     - 32.0 uA
     - 30.6 uA

The hand VBN is 11 mV (typ) and 17 mV (slow) low, because the core nMOS in series leaves the
replica's leg less than the fitted 0.6 V of V_DS, and the leg needs more gate voltage for the same
current.

Currents
--------

Bias bench on the proposed schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Pull-down
     - Pull-up
     - VBN
     - VBP
   * - typ_1p20V_25C
     - 0
     - 42.39 uA
     - 42.07 uA
     - 0.632 V
     - 0.578 V
   * - typ_1p20V_25C
     - 1
     - 79.53 uA
     - 79.01 uA
     - 0.630 V
     - 0.579 V
   * - typ_1p20V_25C
     - 2
     - 116.24 uA
     - 115.38 uA
     - 0.632 V
     - 0.576 V
   * - typ_1p20V_25C
     - 3
     - 152.55 uA
     - 151.13 uA
     - 0.634 V
     - 0.573 V
   * - typ_1p20V_25C
     - 4
     - 188.42 uA
     - 186.01 uA
     - 0.636 V
     - 0.567 V
   * - slow_1p08V_125C
     - 0
     - 30.59 uA
     - 29.93 uA
     - 0.619 V
     - 0.471 V
   * - slow_1p08V_125C
     - 1
     - 56.39 uA
     - 55.24 uA
     - 0.616 V
     - 0.474 V
   * - slow_1p08V_125C
     - 2
     - 81.68 uA
     - 79.75 uA
     - 0.618 V
     - 0.471 V
   * - slow_1p08V_125C
     - 3
     - 106.40 uA
     - 103.14 uA
     - 0.621 V
     - 0.466 V
   * - slow_1p08V_125C
     - 4
     - 130.34 uA
     - 124.84 uA
     - 0.625 V
     - 0.458 V

.. list-table::
   :header-rows: 1

   * - Corner
     - balance_pct (limit 5)
     - step1_pct .. step4_pct (limit 50 each)
   * - typ_1p20V_25C
     - 1.28
     - 87.6, 86.6, 85.7, 84.6
   * - slow_1p08V_125C
     - 4.22
     - 84.3, 82.7, 80.8, 78.2

VBN moves by less than 6 mV over the codes at either corner. The steps fall slowly with the code,
because each switched reference unit has its switch in series (next section) and the core limits
the replica more at high codes.

*Second calculation.* The stage bench prints the cell's own supply current (``bias_ua_code0`` ..).
The reference and branch 2 each carry the reference current, so I = 2 (VDD - VBN) (1 / R + n / (R +
R_sw)), with VBN from the bias bench and R_sw the on-resistance of the 1 um switch pMOS at V_SD =
50 mV (1.97 kOhm at typ, 2.91 kOhm at slow, ``switch.py``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
   * - typ_1p20V_25C, hand
     - 85.1 uA
     - 159.8 uA
     - 233.6 uA
     - 306.8 uA
     - 379.2 uA
   * - typ_1p20V_25C, stage bench
     - 84.8 uA
     - 159.1 uA
     - 232.5 uA
     - 305.1 uA
     - 376.8 uA
   * - slow_1p08V_125C, hand
     - 61.7 uA
     - 113.9 uA
     - 165.3 uA
     - 215.7 uA
     - 264.9 uA
   * - slow_1p08V_125C, stage bench
     - 61.0 uA
     - 112.6 uA
     - 163.1 uA
     - 212.4 uA
     - 260.0 uA

The two agree within 0.6% at typ and 1.9% at slow. Left out of the hand figure, the switches would
put it 12% (typ) and 17% (slow) high at code 4.

Balance
-------

The probes hold Y at VDD/2, while in branch 2 the pull-down replica's drain sits at VBP and the
pull-up replica sees VDD - VBP across it. VBP lies below VDD/2, by about 0.03 V at typ and 0.08 V
at slow. The replica's pull-down therefore runs at a lower V_DS than the probe's and its pull-up at
a higher one. Both push the probe's pull-up current below its pull-down current, most at code 4, where
the core limits and the current depends most on V_DS. A shorter reference raises the current and
lowers VBP, so the imbalance grows with VBN:

.. list-table::
   :header-rows: 1

   * - res_length
     - VBN, typ code 0
     - balance_pct, typ / slow
     - f(code 4), typ / slow
   * - 16 um
     - 0.682 V
     - 5.6 / 10.5 (four fingers)
     - 1.62 / 1.08 GHz
   * - 20 um (committed)
     - 0.656 V
     - 3.11 / 7.36
     - not run
   * - 24 um
     - 0.639 V
     - 1.73 / 5.05
     - 1.45 / 0.98 GHz
   * - 26 um
     - 0.632 V
     - 1.28 / 4.22
     - 1.41 / 0.96 GHz
   * - 28 um
     - 0.626 V
     - 0.93 / 3.55
     - not run

The balance figures come from the bias bench (20 um) and from ``dc_var.py`` with the same probes,
both with three leg fingers, except the 16 um row. The frequencies come from ring runs made before
the library moved to three leg fingers and without the stage change. With both, 26 um gives 1.43 and
0.97 GHz ("sprit_dco_stage sizing", section "Limits").

VBN at 0.65 V (20 um to 22 um) fails ``bias_balance`` at slow. We take 26 um, the shortest length
that keeps a margin of about 0.8 points on the 5% limit, and accept VBN = 0.632 V at typ. The price
is about 2.5% of f(code 4) for every 2 um of length (ring runs at 24 um and 26 um).

Two other ways were looked at and not taken. Widening the pull-up side of the stage and the replica
(leg pMOS 4.0 um, core pMOS 3.0 um) at res_length 22 um brings the worst balance to 2.3% with VBN at
0.651 V (DC runs, four leg fingers). Its f(code 4) stays at 1.42 GHz at typ, against 1.41 GHz at
26 um in the same kind of ring run, because the wider pMOS loads every ring node. The wider legs
also draw more charge from VBP on a code step, and a tune run with 40 um and 80 um of decoupling gave
a wrong-way period of 3.7% at typ. A VBP set by an amplifier that holds branch 2's midpoint at VDD/2
would remove the imbalance at any VBN. It needs a VDD/2 reference and its own stability analysis,
and was not simulated.

Code steps with the ring running
--------------------------------

When a leg turns on, its gate, held at VSS (VDD for the pull-up), is connected to VBN (VBP). The
gate's charge comes from the line at once, long before the bias cell can respond, and the line
drops by charge sharing ("CMOS Circuit Fundamentals", section "Transistor Sizing, Fan-Out, and
Parasitics").

*Hand estimate.* The line ends at V' = V0 C_line / (C_line + C_sw). The table is for the values of
"Result" with the stage change.

- C_sw is the gate charge of the legs that turn on, over 0 to 0.65 V: 2.41 fF for a 2.0 um nMOS leg
  and 3.36 fF for a 3.0 um pMOS leg at typ (2.29 fF and 3.20 fF at slow, ``caps.py``). Each bit
  switches nine nMOS legs (seven stages and both replica pull-downs) and eight pMOS legs.
- C_line is the line's own capacitance, 86.7 fF on VBN and 83.1 fF on VBP at code 0 and typ (85.5 fF
  and 80.8 fF at slow), from an AC run of the stopped ring (``nodecap.py``), plus the gates of the
  legs already on and the decoupling. A 1 um long MOS capacitor gives 12.2 fF per um of width at typ
  and 11.5 fF at slow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - VBN drop, hand
     - VBN drop, tune run
     - VBP rise, hand
     - VBP rise, tune run
   * - typ_1p20V_25C
     - 0 to 1
     - 33 mV
     - 34 mV
     - 28 mV
     - 37 mV
   * - typ_1p20V_25C
     - 0 to 4
     - 115 mV
     - 127 mV
     - 100 mV
     - 133 mV
   * - typ_1p20V_25C
     - 3 to 4
     - 29 mV
     - 32 mV
     - 25 mV
     - 30 mV
   * - slow_1p08V_125C
     - 0 to 1
     - 32 mV
     - 30 mV
     - 28 mV
     - 36 mV
   * - slow_1p08V_125C
     - 0 to 4
     - 112 mV
     - 115 mV
     - 98 mV
     - 132 mV
   * - slow_1p08V_125C
     - 3 to 4
     - 28 mV
     - 28 mV
     - 25 mV
     - 29 mV

The VBN estimate lands within 12 mV. VBP rises 16% to 35% more than estimated. The switch that
turns a pull-up leg on also turns its clamp off, which injects channel charge into the same node,
but the runs do not separate the causes.
Without decoupling the same estimate gives VBN = 0.33 V and VBP = 0.92 V after a step from code 0 to
4 at typ, against 0.26 V and 0.94 V in the run.

*Tune runs.* Each run (``tune.py``) chains the codes 0, 1, 0, 4, 0, 3, 4 in one transient a corner,
12 ns at code 0 and then 25 ns a code, with 20 ps edges on T0..T3 and a 5 ps maximum time step
(about 7 to 9 minutes a corner). The wrong-way figure is the largest period after the step that is
longer (step up) or shorter (step down) than the mean of the last three periods before it, in % of
that mean. The settling time runs from the step to the end of the last period outside 1% of the new
settled period. The step from 0 to 3 only sets up the step from 3 to 4 and is not judged.

.. list-table::
   :header-rows: 1

   * - Schematics
     - res_length
     - decap_nmos / decap_pmos
     - Worst wrong-way period, typ / slow
     - Worst settling, typ / slow
   * - committed stage, four leg fingers
     - 24 um
     - 0 / 0
     - 25.6% / 3.4%
     - 2.2 / 2.8 ns
   * - committed stage, four leg fingers
     - 24 um
     - 25 / 25 um
     - 5.2% / 0.0%
     - 2.3 / 2.4 ns
   * - committed stage, four leg fingers
     - 24 um
     - 40 / 40 um
     - 0.99% / 0.0%
     - 3.5 / 3.6 ns
   * - committed stage, four leg fingers
     - 24 um
     - 60 / 60 um
     - 0.53% / 0.0%
     - 3.5 / 4.7 ns
   * - committed stage, four leg fingers
     - 26 um
     - 40 / 60 um
     - 0.66% / 0.62%
     - 2.7 / 4.1 ns
   * - stage change, three leg fingers
     - 26 um
     - 40 / 60 um
     - 0.00% / 0.00%
     - 3.6 / 5.6 ns
   * - stage change, three leg fingers
     - 26 um
     - 25 / 40 um
     - 0.09% / 0.01%
     - 3.7 / 3.3 ns

The worst step is 0 to 4 at typ up to 40 um of decoupling and 3 to 4 above it. Every run settles
within 6 ns, well inside the 20 ns limit, and the decoupling is sized by the wrong-way period alone.
With the stage change the ring tolerates the larger droop of 25 um and 40 um with a margin of 1.9
points on the 2% limit and 0.4 points on the 0.5% stretch row. VBP moves more than VBN on every
step, which is why the pMOS capacitor is the larger.

The capacitors have gates 1 um long, so that the time constant of the channel's own resistance and
capacitance stays below a stage delay (an estimate of about 40 ps for a 0.96 um finger contacted on both
sides). A longer gate would read better in simulation than in silicon, because the compact model
has no distributed channel. The two take 65 um² of gate. In fingers of 0.96 um (nMOS) and 1.24 um
(pMOS) at a contacted pitch of 1.38 um that is 26 and 33 fingers, about 46 um of extra cell width
with the two in the same columns.

We do not propose a stronger bias drive. The droop happens within the edge of T, before any drive
can act, and the recovery is already far inside the settling limit. A scaled replica would also add
its own switched gates to the charge drawn from the lines. This was reasoned, not simulated.

After extraction
----------------

The drawn cell (191.52 um wide, with the sizes above) was extracted with resistance and simulated in
the bias bench: ``signoff sim signoff/sprit.toml bias`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - pull-down current, codes 0 to 4
     - 42.0, 78.7, 114.8, 150.1, 184.4 uA
     - 30.3, 55.9, 80.9, 105.1, 128.5 uA
   * - VBN, codes 0 to 4
     - 0.632 to 0.634 V
     - 0.616 to 0.623 V
   * - ``balance_pct`` (worst code)
     - 1.12 %
     - 3.57 %
   * - ``step1_pct`` to ``step4_pct``
     - 87.7, 86.0, 84.1, 81.7 %
     - 84.4, 82.3, 80.0, 76.9 %

As a second calculation, the pull-down current of the probe stage is compared with half the bias
cell's own supply current in the stage bench (``python -m sprit.dco_second``). They agree within
1% at every code and both corners (tolerance 10%).

The tune bench was not run on the extracted block, so the droop estimate above has no extracted
figure beside it yet.
