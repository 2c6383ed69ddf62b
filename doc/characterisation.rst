Characterisation
================

The Liberty and Verilog views come from our own ngspice runs on the netlists that ``signoff
extract`` writes. ``make lib`` runs ``python -m sprit.characterise``, which extracts every cell of
``sprit/library.py`` with resistance and capacitance (``parasitics = "rc"`` in
``signoff/sprit.toml``) into ``build/extracted/``, simulates those netlists and nothing else, and
writes ``build/views/lib/sprit_<corner>.lib`` and ``build/views/verilog/sprit.v``. ``make views``
copies them to ``views/``, where signoff's models checks and the demonstrator's flow read them.
For a side run, ``--netlists PATTERN`` (a path with ``{cell}``) names the netlists to characterise
and nothing is extracted. The code is in ``sprit/characterise/``: ``spice.py`` (corners, netlists,
the ngspice runner and the measurements), ``tables.py`` (decks and runs), ``liberty.py`` and
``verilog.py`` (the writers).

Corners
-------

The corners are read from the locked specification, ``signoff/sprit.limits.toml``. A corner name
that is not locked there stops the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS models (cornerMOSlv.lib)
     - Resistor models (cornerRES.lib)
     - VDD
     - Temperature
   * - typ_1p20V_25C
     - mos_tt
     - res_typ
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - mos_ss
     - res_wcs
     - 1.08 V
     - 125 C

The resistor models are loaded only for a netlist that holds a kit resistor (rppd, rhigh or rsil).
Of the released cells only sprit_dco_bias has one, its rppd resistors. They are also in every deck
of the two starved cells, because those decks hold the bias cell. The netlist reader accepts rppd
and no other kit resistor, in the form ``X<name> <node> <node> <body> rppd w=... l=...`` with any
further parameters (``m``, ``b``, ``ps``, ``postsim``). A netlist must hold rppd resistors exactly
when the cell's schematic in ``cells/`` does, and a garbled resistor line stops the run. Their
number is not compared, because the layout draws each resistor of the schematic as two pieces in
series. LVS compares them.

Tables
------

Every delay, transition and energy table has 7 input slews by 7 loads. The input is a straight ramp
whose 10% to 90% time is the index slew (10, 20, 50, 100, 200, 500 and 1000 ps). The loads run
geometrically from 1 fF to the cell's largest load, rounded to three digits. Delay is measured from
50% to 50% and transition from 10% to 90%, rise and fall separately, and the Liberty header states
these thresholds.

.. list-table::
   :header-rows: 1

   * - Cell
     - Loads (fF)
   * - sprit_tdc_delay
     - 1, 1.76, 3.11, 5.48, 9.65, 17, 30
   * - sprit_clkdrv_8
     - 1, 2.22, 4.93, 11, 24.3, 54, 120
   * - sprit_dco_stage, sprit_dco_start
     - 1, 1.64, 2.71, 4.47, 7.37, 12.1, 20

Each arc and output edge is one deck that holds its whole table: 49 transient runs, one after the
other, with ``alterparam`` and ``reset`` between them. Every deck runs in its own folder under
``build/characterise/runs/`` with one single-threaded ngspice process. The runner writes ``set
num_threads=1`` into each folder's ``.spiceinit``, because ngspice otherwise starts two OpenMP
threads whatever ``OMP_NUM_THREADS`` says. As many decks run at once as ``nproc`` gives cores.

Step control
------------

Step control is stated in counts, never in seconds.

- The maximum time step of a run is a twentieth of its own input slew (0.5 ps for 10 ps, 50 ps for
  1 ns).
- The input ramp starts after 20 such steps, and the run ends after 800.
- A run whose output is not within 1% of VDD of its final rail when it ends fails, with the deck
  and the run named. It is never lengthened.
- Each table's time points and wall time go to ``build/characterise/log.txt`` and to the output of
  ``make lib``, so a slow table shows in the CI log.

The window fixes the largest load of each cell. In a side run at the slow corner, with ngspice's
default options, sprit_clkdrv_8 into 150 fF with a 10 ps input ended 0.87% of VDD short of its
rail, too close to the 1% bound, so its largest load is 120 fF, above its 100 fF design load.
sprit_tdc_delay into 30 fF ended within 0.01% of VDD.

The window does not yet hold the starved cells at code 0, where the output edge is slow and ends in
a long tail. We ran every table deck of sprit_dco_stage at both corners, and codes 0 to 3 of
sprit_dco_start's A arc at typ, on the schematics with four fingers a leg. The runs below ended
short of the 1% bound, and codes 3 and 4 settled in every run. A scan of loads at 10 ps input slew
gives the largest load that settles within the 400 ps window at code 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs at code 0 that did not settle
     - Runs at codes 1 and 2 that did not settle
     - Largest load that settles at 10 ps, code 0
   * - typ_1p20V_25C
     - 10 ps from 7.37 fF (rise 2.84%, fall 1.34% of VDD short), 20 ps at 20 fF (rise 1.95%)
     - 10 ps at 20 fF, code 1 (rise 2.70%, fall 1.09%)
     - 5 fF (rise 0.89% short, 6 fF 1.52%)
   * - slow_1p08V_125C
     - 10 ps from 2.71 fF (rise 1.18%) and 4.47 fF (fall 1.36%), 20 ps from 12.1 fF (rise 1.01%)
     - 10 ps from 12.1 fF, code 1 (rise 1.59%), and at 20 fF, code 2 (rise 1.90%)
     - 2.4 fF (rise 0.98% short, 2.6 fF 1.10%)

So only a largest load of about 2.4 fF would fit the window. That is well below the stage's own
input capacitance (6.7 fF at typ), which a stage drives in the ring. With 20 fF, the characteriser
stops at the code 0 tables. The schematics with three fingers a leg and 26 um reference resistors
are slower still. There the slow corner's code 0 rise at 10 ps ended 1.10% of VDD short at 1 fF
and 2.34% short at 2.2 fF, so no load fits. The side runs were made with scripts that are not kept
in the repository.

The decks set ``.option chgtol=1e-20 trtol=1 reltol=1e-4``. The default charge tolerance, 1e-14 C,
is larger than every charge in one of our cells, so ngspice's truncation-error control never
shortened a step. A fast output behind a slow input ramp was then sampled only every slew / 20. In
side runs of both cells at both corners, with each table run again at a twentieth of that step
(slew / 400), the default options gave transitions up to 40% off and up to 16 entries of a table outside
signoff's 5% or 2 ps. One of them failed signoff's arcs check (89.4 ps in ngspice against 94.8 ps
in the table). With the options above every delay and transition came within 0.4% of the fine run,
and every energy within 0.3%, for about 20% more time points. These side runs were made with a
script that is not kept in the repository.

Pins, leakage and energy
------------------------

- **Pin capacitance** is the charge that the input source delivers over the whole window of a run,
  divided by VDD, after its leakage at the start is taken off. ``rise_capacitance`` comes from the
  runs where the input rises and ``fall_capacitance`` from those where it falls. The figure is the
  run at 100 ps and the fourth load, and the range spans every run of the table. Over a whole edge
  the charge depends only on the two end states, so the range is narrow (below 0.1%).
- **Leakage** is an operating point in every input state. Its power is that of every source, the
  supply and each input held high, so the input's gate leakage counts. ``cell_leakage_power`` is
  the mean over the states.
- **Internal energy** per transition is VDD times the supply's charge over the window, less the
  initial state's leakage over the window, and less C V^2 of the load on a rising output.
  ``rise_power`` belongs to the rising output. Note that sprit_tdc_delay's ``fall_power`` is
  negative at fast slews. The rising input pushes charge back into VDD through the pMOS gate, and
  the same charge is drawn again on the next rising output. Only the sum of both edges is the
  energy of a cycle, which is what signoff compares.

A failed simulation, a missing output, a missing crossing and an empty table cell stop the run with
the deck's name. Nothing is written in place of a missing value.

DCO cells
---------

The tune code T0..T3 is a thermometer code, and only five of its sixteen states are legal (code 0
to code 4, written T3 to T0 as 0000, 0001, 0011, 0111 and 1111). The characteriser simulates legal
states only. It finds arcs, leakage states and pin steps over the states that meet ``LEGAL_TUNE``
of ``sprit/library.py``, and every cell with all four tune pins is held to it. Signoff is given the
same expression as the cells' ``legal`` setting.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs (one table deck per arc and output edge)
     - Leakage states
     - Pin steps (T0..T3)
   * - sprit_dco_stage
     - A to Y, one per code (5)
     - 10
     - 16
   * - sprit_dco_start
     - A to Y with EN = 1 and EN to Y with A = 1, one per code (10)
     - 20
     - 32
   * - sprit_dco_bias
     - none
     - 5
     - 8

Each arc's ``when`` names its whole side state, for example ``T0 & T1 & !T2 & !T3`` for code 2 of
the stage and ``EN & T0 & T1 & !T2 & !T3`` for the same code of the start stage's A arc. T0..T3 have
no arc, because Y does not depend on them.

**Bias pins.** VBN and VBP of the two starved cells carry no signal. Every deck of those cells holds
the bias cell's netlist as ``XBIAS T0 T1 T2 T3 VBN VBP VDD VSS sprit_dco_bias``, on the cell's own
nodes, so each code has its own VBN and VBP. Signoff simulates the same circuit, given the cells'
settings ``bias = {VBN = "open", VBP = "open"}`` (no source on those ports) and ``fixture`` with the
line above. Two consequences follow from the shared nodes.

- The supply current of every deck includes the bias cell's. The leakage of the starved cells is
  therefore the bias cell's static power plus their own, and their internal energy includes the
  charge with which the bias cell restores VBN and VBP after an edge.
- The capacitance of T0..T3 includes the bias cell's T inputs.

**Tune pin capacitance.** T0..T3 have no table runs, so a deck of their own measures them. Each step
moves one T pin between two neighbouring codes, in every legal state of the other inputs, with the
pin point's 100 ps ramp, the step control of the tables and a window of 800 steps of 5 ps. The
capacitance is the charge that the pin's source delivers, less its standing current, divided by
VDD. ``rise_capacitance`` comes from the rising steps and ``fall_capacitance`` from the falling
ones, the first step giving the figure and all steps the range. A step has settled when the change
of the source's current over the run, carried over another whole window, would add less than 1% to
the charge. A step that has not settled or a missing output stops the run with the deck's name.

**sprit_dco_bias** has no logic, so its bench stands in for signoff's logic and arcs checks. Its
Liberty cell holds what OpenROAD needs to place it: the area, T0..T3 as inputs with their
capacitance, VBN and VBP with direction output, and leakage per legal code. The leakage is the
cell's static power (its reference current), not the leakage of idle gates. It has no function and
no timing.

**Liberty and Verilog pins.** VBN and VBP of the starved cells are Liberty pins with direction
input and nothing else. Because signoff takes them as bias, its liberty check needs no capacitance
for them and compares their direction with neither LEF nor Verilog. Every module has VBN and VBP as
ports (input on the starved cells, output on the bias cell) so that a netlist can join them. They
hold no logic. The starved cells' specify block gives one path per code in the kit's form, for
example ``if (T0 == 1'b1 && T1 == 1'b1 && T2 == 1'b0 && T3 == 1'b0) (A => Y) = (rise, fall);``.
Yosys does not read nested parentheses in such a condition.

Verilog
-------

``views/verilog/sprit.v`` holds one module per cell with the function from the cell table and a
specify block. Each path delay is the typical Liberty's ``cell_rise`` and ``cell_fall`` at 100 ps
input slew and the fourth load, read back from the file just written.

Results
-------

All figures are from ``python -m sprit.characterise`` on 2026-12-20, read from ``views/lib``. Delays
and transitions are at 100 ps input slew and the fourth load of each cell (5.48 fF and 11 fF).
Energy is rise plus fall at that point.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Pin A
     - Leakage
     - Rise / fall delay
     - Rise / fall transition
     - Energy
   * - sprit_tdc_delay
     - typ_1p20V_25C
     - 8.64 fF
     - 169 pW
     - 39.6 / 37.1 ps
     - 40.9 / 33.3 ps
     - 7.7 fJ
   * - sprit_tdc_delay
     - slow_1p08V_125C
     - 8.29 fF
     - 873 pW
     - 52.9 / 49.5 ps
     - 46.7 / 38.8 ps
     - 6.3 fJ
   * - sprit_clkdrv_8
     - typ_1p20V_25C
     - 8.47 fF
     - 645 pW
     - 76.5 / 84.6 ps
     - 25.8 / 27.6 ps
     - 62.0 fJ
   * - sprit_clkdrv_8
     - slow_1p08V_125C
     - 8.13 fF
     - 3397 pW
     - 104.2 / 115.9 ps
     - 39.2 / 42.9 ps
     - 49.8 fJ

Behind a 100 ps ramp, sprit_clkdrv_8's rise is 10% faster than its fall. In the drv8 bench, driven
by the faster edge of an sg13g2_inv_1, rise and fall agree within 0.6% ("sprit_clkdrv_8 sizing",
section "After extraction"). We have not yet separated the cause of the difference at slow input
edges.

Signoff's logic, liberty, arcs and rebuilt checks pass for both cells at both corners in ``signoff
run signoff/sprit.toml`` of 2026-12-20 (SIGNOFF OPEN, with only the specification rows of cells not
built yet open). Its faults check catches the halved cell_rise table of sprit_tdc_delay
(``tests/faults/tdc_delay_halved.patch``) by the arcs item at 100 ps and 30 fF, where the table
gives 35 ps against 70 ps in ngspice.

Time
----

``taskset -c 0,1 python -m sprit.characterise`` took 67 s on this machine on 2026-12-20, extraction
included: 392 transient runs in 8 tables and 4 leakage decks. A table of sprit_tdc_delay took 7 to
8 s (0.15 s a run, about 950 time points), one of sprit_clkdrv_8 23 to 27 s (0.5 s a run, about
1,000 time points on its 22 devices and 86 resistors).

The budget for all ten cells is 18 minutes on 2 cores, extraction included, for about 2,000
transient runs a corner. At sprit_clkdrv_8's 0.5 s a run, 4,000 runs would take about 17 minutes
on 2 cores; at the mean of the two cells (0.32 s) about 11 minutes. The DCO stages, the flip-flop
and the PFD have more devices than either cell, so each later issue must time its own tables.

The DCO cells do not fit this budget. Their tables hold 2,940 transient runs: 5 arcs by 2 edges by
49 runs for the stage and 10 by 2 by 49 for the start stage, at each of the two corners. We timed
them in side runs with ``taskset -c 0,1`` and two decks at once, while other simulations
shared the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Netlists
     - Tables timed
     - Time a table
     - Time a run
   * - schematics, stage
     - all 20
     - 108 to 141 s, mean 124 s
     - 2.5 s
   * - schematics, start stage
     - 8 at typ
     - 150 to 183 s, mean 171 s
     - 3.5 s
   * - extracted (RC), stage
     - 12 (typ, and code 0 at slow)
     - 492 to 606 s, mean 555 s
     - 11 s

A table has about 48,000 time points either way (about 950 a run), so the time goes into each time
point. On the extracted netlists, one stage table takes 4.5 times as long as on the schematic.
Scaled by the same factor from the schematics, the start stage's 40 tables would take about 770 s
each. The two cells would then need about 5.8 hours on 2 cores, against 18 minutes for the whole
library. The start stage was not timed on its extracted netlist.

Most of each time point goes into the bias cell, which every deck of a starved cell holds. Its
extracted netlist (87 MOS devices, 10 rppd pieces, 490 resistors and 925 capacitors) is larger than
the stage's (67 devices, 306 resistors, 540 capacitors). One run of the extracted stage (10 ps, 1
fF, about 920 time points) took 8.5 s with the bias cell and 3.3 s with VBN and VBP from ideal
sources. On the schematics the same comparison gave 5.2 s and 2.4 s for 1,700 time points. The
bias cell's own decks are few (a leakage deck and 8 pin steps a corner).

The schematic side runs used the schematics with four fingers a leg, before the change to three.
The extracted netlists were taken from the layouts as they stood at 22:20 on 2026-12-20, and both
have changed since. The figures are times, not results.
