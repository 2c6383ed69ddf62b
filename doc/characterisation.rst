Characterisation
================

The Liberty and Verilog views come from our own ngspice runs on the netlists that ``signoff
extract`` writes. ``make lib`` runs ``python -m sprit.characterise``, which extracts every cell of
``sprit/library.py`` with resistance and capacitance (``parasitics = "rc"`` in
``signoff/sprit.toml``) into ``build/extracted/``, simulates those netlists and nothing else, and
writes ``build/views/lib/sprit_<corner>.lib`` and ``build/views/verilog/sprit.v``. ``make views``
copies them to ``views/``, where signoff's models checks and the demonstrator's flow read them.
The code is in ``sprit/characterise/``: ``spice.py`` (corners, netlists, the ngspice runner and the
measurements), ``tables.py`` (decks and runs), ``liberty.py`` and ``verilog.py`` (the writers).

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
Neither released cell has one.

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
