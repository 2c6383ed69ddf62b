Design review
=============

The plan had one design review before design work began, and a second after the first two cells
landed. Each finding below keeps its number, the failing case, its severity, what was done about it
and the test or run that covers it now. Where the part is not built yet, the last column names the
step of the order of work that brings the covering test, and the item stands in
``signoff/pending``. The steps are those of the plan: 1 the first cells and the routed block, 2 the
characteriser, 3 the DCO cells, 4 the sampling flip-flop, 5 the PFD, 6 the line-end load, the other
drivers and the whole demonstrator, 7 datasheets and the report.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - TDC code density over 1024 offsets on the whole extracted block takes about 4 h on one core
       for two corners.
     - high
     - 128 offsets spanning the 16 taps at each corner, DCO and reference ring stopped, the tap
       delays of one conversion as the second simulation.
     - Not built yet. The tdc bench of the whole demonstrator (step 6), with its run time in the CI
       log. Pending as ``sprit:spec:tdc_*``.
   * - 2
     - A two-inverter delay element with its tap load gives 54 ps typ and 85 ps slow before
       extraction, no faster than the kit's buffer chain.
     - high
     - ``sprit_tdc_delay`` is one balanced inverting stage; every second tap is inverted in the
       readout. LSB limits of 45 ps typ and 75 ps slow.
     - Built as one inverting stage (``sprit/pcells/delay_element.py``, ``cells/sprit_tdc_delay.cdl``),
       sized in ``doc/sizing/sprit_tdc_delay.rst``. The delay bench and the ``delay_match`` row come
       with the characteriser (step 2), the LSB rows with the tdc bench (step 6).
   * - 3
     - A DCO stage with input, bias and switch in series cannot reach both the slow corner's
       frequency and a range of 2.
     - high
     - Two devices per side, each leg's gate switched between VBN and VSS (VBP and VDD); fmax limits
       per corner.
     - Built: ``sprit_dco_stage`` has one starving device a side, the leg gates switched by
       transmission gates (``cells/sprit_dco_stage.cdl``). The stage bench on the extracted cells
       gives 51 ps a stage at code 4 and 151 ps at code 0 at typ (``signoff sim signoff/sprit.toml
       stage``). The dco rows need the dco bench on the extracted block, which is too slow for CI
       (finding 16), so they stand pending as ``sprit:spec:dco_*`` with the figures of one run
       outside CI.
   * - 4
     - The flow's ``remove_buffers`` deletes buffer-function cells and the resizer swaps cells for
       kit cells of the same function.
     - high
     - The block's netlist is not synthesised, every instance is ``set_dont_touch`` before
       floorplan, sprit cells are in ``DONT_USE_CELLS`` and ports are not buffered.
     - ``tests/test_demo.py`` counts every master in the final database against
       ``demo/sprit_demo.v``; signoff's routed check finds every row cell as drawn.
   * - 5
     - At the first landing signoff fails about 20 rows whose benches do not exist, so CI stays red
       until the last step.
     - high
     - A routed block from the first landing on; pending rows under signoff's own keys for what it
       judges and ``release:KIND:NAME`` rows for unbuilt cells and faults.
     - The whole ``signoff run signoff/sprit.toml`` in ``make check`` ends in SIGNOFF OPEN, which
       ``.ci/run`` prints with the pending list.
   * - 6
     - With buf_8's input capacitance and an 8x final stage, logical effort gives buf_8's own chain,
       so a delay ratio bound of 1.0 is decided by layout parasitics.
     - medium
     - Ratio bound 1.05 with 1.0 as a stretch row, and a binding 2% rise-fall balance for the clock
       driver.
     - Sized for balance in ``doc/sizing/sprit_clkdrv_8.rst``. The drv8 bench (``benches/drv8.sp``)
       on the extracted netlists meets ``drv8_rise``, ``drv8_fall``, ``drv8_cin`` and ``drv8_skew``
       at both corners in ``make check``; the stretch row ``drv8_fall_stretch`` is missed (1.019 at
       typ).
   * - 7
     - A NAND start stage with EN in the pull-down stack misses the stage by up to 31% at slow.
     - medium
     - EN acts on the leg gates and on a pMOS from Y to VDD; every stage carries the same pMOS, off.
     - ``sprit_dco_start`` is the same PCell with EN on the leg gates and on the pMOS from Y to
       VDD; the base pull-down leg sits behind a transmission gate in both cells, because the bare
       base gate made the stage 13% slower than the start before layout. ``start_match`` is met by
       the stage bench in ``make check`` (0.39% at typ, 0.44% at slow, worst code).
   * - 8
     - EN = 0 in the bias cell turned off the start stage's pull-up as well, so ring nodes sat at
       mid-rail levels held by leakage.
     - medium
     - The bias cell has no enable; the ring is stopped by the start stage alone.
     - ``sprit_dco_bias`` has no enable (``cells/sprit_dco_bias.cdl``). The dco bench
       (``benches/dco.sp``) starts every code from the operating point at EN = 0; it runs by
       ``make demo-benches``, not in CI (finding 16).
   * - 9
     - The build wrote committed views in place, so ``[[rebuilt]]`` compared each file with itself.
     - medium
     - Every build step writes under ``build/``; ``[[rebuilt]]`` compares ``views/`` with
       ``build/views/``.
     - The ``[[rebuilt]]`` entries for ``views/lef/sprit.lef``, ``views/lib/*.lib`` and
       ``views/verilog/sprit.v`` against ``build/views``, signoff's models checks reading the
       committed ``views/lib`` (the halved-table fault reaches the arcs check through it), and the
       clean ``git status`` at the end of ``make check``.
   * - 10
     - About 4,000 transient runs with a 1 ps step take 109 minutes on 2 cores, with no step control
       in the plan.
     - medium
     - Step control by counts, and each table logs its time points and wall time.
     - ``python -m sprit.characterise`` (``doc/characterisation.rst``): maximum step a twentieth of
       each run's input slew, 800 such steps a run, a run that has not settled fails
       (``test_window_too_short_for_the_output_fails``,
       ``test_output_just_short_of_settled_fails_with_the_deck``). Its table log is printed by
       ``make lib`` in CI. Two cells at two corners took 67 s on 2 cores.

After the first landing
-----------------------

The cases below changed the plan after the first two cells landed. Findings 11 and 12 were found
by pre-layout ngspice runs of a seven-stage starved ring with a replica bias, finding 13 by a second
simulation of the two landed cells from signoff's extracted netlists and a mutation draw, and
findings 14 to 18 by one fresh reading of the changed plan with pre-layout runs and arithmetic.
None of these runs is in this repository. An earlier reading of the plan found the case of
finding 11 by charge-sharing arithmetic alone (eight base-leg gates at about 0.6 V and eight more at
0 V pull VBN towards 0.3 V, and a step from code 0 to 4 towards 0.12 V), and it is kept under that
number.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A PLL steps the code with the ring running. With no decoupling a step from code 0 to 4 pulls
       VBN from 0.64 V to 0.28 V by charge sharing, and the next period is 2.04 times the longer
       settled period at typ (1.85 at slow). The dco bench starts every code from rest and cannot
       see it.
     - high
     - A tune bench on the routed block steps the code 0 to 1, 1 to 0, 0 to 4, 4 to 0 and 3 to 4 in
       one chained transient a corner, and two locked rows bound it (finding 14). The bias drive and
       the decoupling on VBN and VBP are sized to them.
     - The bias cell carries 25 um (VBN) and 40 um (VBP) of MOS decoupling at 1 um, sized by
       pre-layout tune runs (``doc/sizing/sprit_dco_bias.rst``: worst wrong-way period 0.09% at
       typ and 0.01% at slow, settling within 3.7 ns). The tune bench (``benches/tune.sp``,
       ``benches/tune.py``) exists but was not run on the extracted block in this landing (finding
       16), so the rows stand pending as ``sprit:spec:dco_tune_wrong_way`` and
       ``sprit:spec:dco_tune_settle``.
   * - 12
     - A replica bias with its reference fixed at one unit follows the code with its own legs, so
       the stage current barely moves (a range of 1.42 at typ, where the base leg alone gives 2.60).
     - high
     - The reference steps with the code, one unit for the base and one for each bit that is on, so
       VBN stays at one level and the legs alone set the current.
     - The reference of ``sprit_dco_bias`` has one rppd unit for the base and one switched unit
       per bit. The bias bench on the extracted cell in ``make check`` meets ``bias_step_1`` to
       ``bias_step_4`` (77% to 88% of the code 0 current per step) and ``bias_balance`` (3.6% at
       slow); VBN stays within 0.630 V to 0.634 V over the codes at typ. ``dco_range`` stands
       pending with the dco bench (finding 16).
   * - 13
     - Extraction with capacitance only leaves out contact and wire resistance. The first two cells
       read 1.0 to 1.5% fast, and a dropped drain contact passed every check in a mutation draw.
     - medium
     - ``parasitics = "rc"`` for every cell and the demonstrator.
     - ``parasitics = "rc"`` in ``signoff/sprit.toml`` for every cell; the characteriser and the
       delay and drv8 benches read the RC netlists, and both sizing notes give C-only and RC figures
       side by side (section "After extraction"). The demonstrator is not yet a cell of its own in
       signoff, so its RC extraction comes with the dco bench (step 3). The dropped contact is still
       not caught with RC (its re-simulated delays moved by 0.04 ps at most), so it stands in
       ``signoff/pending`` as ``review:mutation:drain_contact``, with what would catch it.
   * - 14
     - The first tune row divided the longest period after a step by the longer settled period. A
       step from code 0 to 4 that slowed the ring by 17% when it should speed up read 1.17 against
       a bound of 1.25 and passed.
     - high
     - ``dco_tune_wrong_way`` bounds the largest period beyond the old settled period in the wrong
       direction at 2% of the old period (0.5% as a stretch row), ``dco_tune_settle`` the settling
       time at 20 ns, and the tune bench prints the lowest VBN and the highest VBP.
     - ``benches/tune.py`` prints the wrong-way period, the settling time and the lowest VBN and
       highest VBP of each step, with tests of a period just over and just under the old one and
       of a train that never settles (``tests/test_tune_bench.py``). Not run on the extracted block
       in this landing; pending as ``sprit:spec:dco_tune_wrong_way`` and
       ``sprit:spec:dco_tune_settle``.
   * - 15
     - The dead zone was the largest swept offset that failed, with no allowance for a static
       offset. A PFD with a 14 ps dead zone read 10 ps and passed, and one with no dead zone and a
       7.6 ps offset read 15 ps and failed.
     - high
     - 1 ps steps to +-15 ps, the static offset fitted over 20 to 50 ps and printed as its own
       figure, each point judged against the offset, and the dead zone measured from the offset.
     - Not built yet. The pfd bench with the PFD (step 5). Pending as
       ``sprit:spec:pfd_dead_zone``. The offset has a stretch row only, which gates nothing.
   * - 16
     - RC netlists run 1.21 to 1.54 times slower than capacitance-only ones, which takes CI past
       60 minutes with the tune bench added.
     - high
     - A budget table with a tune line, the tune steps chained in one transient a corner, and each
       landing timing what it adds on 2 cores and cutting run counts, never the design or a limit.
     - The CI step times in each closing note, from the characteriser (step 2) on, and CI's
       60-minute limit. The characteriser sets one ngspice thread through each run's
       ``.spiceinit``, because ngspice starts two OpenMP threads otherwise. With two such processes
       on 2 cores the characterisation had not finished after 10 minutes, against 67 s with one
       thread each. The DCO landing found the budget broken in two places. One ngspice time point
       of the RC-extracted block (1,349 devices, 11,677 resistors, 44,003 capacitors) takes about
       0.3 s even with KLU, so the dco bench needs about an hour a corner and the tune bench about
       35 minutes; both are kept out of ``signoff/sprit.toml`` and run by ``make demo-benches``.
       On the extracted netlists one per-code table of the stage took 492 to 606 s on 2 cores,
       because every deck holds the bias cell, so the 60 tables of the two stage cells (about 5.8
       hours) are not in ``make lib`` yet (``doc/characterisation.rst``, section "Time"). Both stand
       in ``signoff/pending``.
   * - 17
     - The sampler bench placed one STOP edge for two taps that change one LSB apart, so a correct
       flip-flop could fail a sampler row or leave one setup time untested.
     - medium
     - Two STOP placements per order, one at each flip-flop's own setup time. That flip-flop must
       take the new value, and the other is judged only where its D moves outside its own setup
       and hold window.
     - Not built yet. The sampler bench with the sampling flip-flop (step 4). Pending as
       ``sprit:spec:sampler_ab``, ``sprit:spec:sampler_ba`` and ``sprit:spec:sampler_skew``.
   * - 18
     - The new locked rows had no bench, and the tune case stood under a project key that signoff
       does not read, so every landing before the DCO cells would end in SIGNOFF FAIL.
     - medium
     - The lock is copied again and the two tune rows are listed under signoff's keys until the
       tune bench exists.
     - ``sprit:spec:dco_tune_wrong_way`` and ``sprit:spec:dco_tune_settle`` in ``signoff/pending``,
       and the verdict SIGNOFF OPEN of ``make check``, which ``.ci/run`` prints.

The mutation draw of finding 13 had one more survivor that is now caught. It changed ``ng=3`` to
``ng=4`` on sprit_tdc_delay's nMOS in its CDL, and LVS passed, because it compares total width only,
so the pre-layout sizing would have simulated fingers that were never drawn. ``python -m
sprit.cdlcheck`` compares every device's total width, finger count and length in each CDL with the
stage sizes that ``sprit/library.py`` gives the PCell, and ``tests/test_cdlcheck.py`` runs it on
both cells and on planted cases (one finger more, 10 nm more width or length, a dropped device, a
garbled line). The draw's other survivors need no row. Source and drain swaps and a dropped tap
contact give the same circuit, and a rail moved 10 nm off centre forms no notch and keeps every
rule.

After the DCO landing
---------------------

The DCO landing changed the plan in six places: the stage's base pull-down leg sits behind an
always-on transmission gate, the dco and tune benches run outside CI, the DCO cells are not
characterised, the demonstrator's power grid has no TopMetal1 stripes over the core, the bias cell
runs long horizontal Metal2 straps, and the routed DCO misses its frequency limits. One fresh
reviewer read the changed plan and the built files and worked cases with short ngspice runs and
arithmetic on 2026-12-21. Its decks are not in this repository. It did not check dynamic IR drop,
any TDC figure, a ring stacked over several rows, or why the block's extraction shows almost no
resistance along the rails.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The dco and tune rows cannot be judged by signoff while their benches run only by ``make
       demo-benches`` (``signoff sim``), so no release can be cut. Two routes of the same design
       gave 0.575 and 0.655 GHz at code 4 at typ (mean ring-net capacitance 22.1 and 17.7 fF), so a
       figure measured once does not hold for the route that CI builds.
     - high
     - Make the dco bench cheap enough for CI (leaving out the rail resistance made it 1.6 times
       faster and moved the frequency by 0.4%), and check each ring net's extracted capacitance in
       CI, which takes seconds.
     - Not done. Pending as ``sprit:spec:dco_*``.
   * - 20
     - The tune bench as first written could not pass on the routed block: its code-0 segments of
       22 to 24 ns held fewer than the four whole periods that ``tune.py`` needs (routed code-0
       periods 5.95 ns at typ, 7.88 ns at slow).
     - high
     - Segments sized from the routed periods (about 220 ns a chain), stated in the deck.
     - ``benches/tune.sp`` now holds those segments; not run again. Its first run stopped with "2
       whole periods, and 4 are needed".
   * - 21
     - The ring cannot reach 1.3 GHz with routed wire. A ring of the extracted cells gives 1.386 GHz
       at typ and code 4 with 3 fF a node, and 0.648 GHz (typ) and 0.441 GHz (slow) with 17 fF, so
       1.3 GHz allows at most about 3.8 fF of wire a node. The routed nets carry 8 to 27 fF, mostly
       coupling to T0 to T3, VBN and VBP. A and Y sit mid-cell, so no order in one row gives a hop
       under about 24 um.
     - high
     - Leave the plan's "DCO in one row": a ring over several rows with every hop at most two
       rows, tune and bias nets kept off the ring tracks, and a checked wire budget for each ring
       node.
     - Not done. ``dco_fmax_typ`` and ``dco_fmax_slow`` stand pending with 0.575 and 0.392 GHz.
   * - 22
     - A power grid's via stack puts a Metal2 pad 0.145 um either side of the rail centre, so cell
       Metal2 closer than 0.355 um to an edge breaks M2.b. The plan keeps the bias pins 0.3 um
       inside. With the platform's own grid a stage is hit by about one stripe in three, wherever
       it is placed.
     - high
     - Keep every cell Metal2, the bias pins included, at least 0.36 um from the top and bottom
       edges, then restore the platform's stripes.
     - Not done. ``demo/pdn.tcl`` leaves the stripes out for now.
   * - 23
     - With the rails fed only at their two ends, PSM gives 134 mV of static drop at the bias cell.
       Its Metal1 sheet resistance is ten times the LEF's, so about 13 mV when scaled; no bench can
       see it, because the block's extraction shows almost no resistance along the rails.
     - medium
     - Restore the stripes (finding 22).
     - Not done.
   * - 24
     - The window rule is what fails, not the table range: at code 0, slow, 10 ps input, the
       output settles to 1% at 407 ps with 1 fF and 1,767 ps with 30 fF, against 400 ps.
     - medium
     - Set the step from the output's settling time, keeping 800 steps a window (a 5 ps step moved
       the delay by at most 0.13 ps against 0.5 ps).
     - Not done. Pending as ``sprit:logic:sprit_dco_*``.
   * - 25
     - Even with finding 24 fixed, the DCO tables take about 59 minutes on 2 cores with ideal VBN
       and VBP (3 to 4 times faster than the bias cell in every deck, delays within 1%), against 18
       minutes for the whole library.
     - medium
     - Fewer runs or a changed budget; decided with the characteriser.
     - Not done.
   * - 26
     - The bias cell's horizontal Metal2 straps block the kit's vertical Metal2 over 174 um of the
       row, and VBN and VBP couple by 66 fF in the routed block.
     - low
     - Straps in fewer places or over a narrower span.
     - Not done.
   * - 27
     - The always-on gate in front of the stage's base leg is sound (``start_match`` 0.39% and
       0.44%), but the plan still ties the base gate to VBN, and the replica's base leg keeps its
       gate on VBN.
     - low
     - Say so in the plan when it is next changed.
     - ``start_match`` in ``make check``.

