sprit_tdc_delay sizing
======================

One inverting stage, Y = !A, used as a TDC delay-line element. Every figure here outside "After
extraction" is pre-layout: it comes from schematic netlists with the kit's models
(``cornerMOSlv.lib``, ``mos_tt`` and ``mos_ss``) and no extraction. The pass marks
(``delay_match``, ``tdc_lsb_*``) come from signoff after extraction, not from this note.

All figures before "After extraction" come from one run, **python -m sprit.sizing, 2026-12-20**
(about a minute with three ngspice processes; decks, logs and ``summary.txt`` under
``build/sizing/``). Where a table says "run" it means that run.

Result
------

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Finger width
     - Total
   * - nMOS (sg13_lv_nmos, L = 0.13 um)
     - 3
     - 0.74 um
     - 2.22 um
   * - pMOS (sg13_lv_pmos, L = 0.13 um)
     - 3
     - 1.06 um
     - 3.18 um

That is k = 3 times sg13g2_inv_1's nMOS, with a pMOS to nMOS width ratio of 1.43. Both finger
widths are inside the row template (nMOS at most 0.96 um, pMOS at most 1.24 um, 10 nm grid).

Bench
-----

A line of ten cells driven by a straight ramp (40 ps from 10% to 90%). Every output carries the tap
load: the next cell's input, 1.5 fF for the flip-flop D pin and 1.0 fF for the tap wire. The fifth
cell is measured, so its input edge is shaped by the line itself. Delays are 50% to 50%, slews 10%
to 90%, rise (output rising) and fall separately. The maximum time step is 1/50 of the input slew
(0.8 ps); a run at 1/200 moved no delay by more than 0.02 ps.

Hand estimate
-------------

*Switching threshold.* "CMOS Circuit Fundamentals", section "Voltage Transfer Characteristic",
gives V_M from the balance of the two saturation currents. Beta and V_T of each device type were
fitted by a DC run of one 1 um device at \|V_DS\| = VDD/2, with the square root of the drain current
fitted as a straight line in \|V_GS\| over VDD/2 +- 0.15 V (the region around V_M):

.. list-table::
   :header-rows: 1

   * - Corner
     - nMOS beta (uA/V^2 per um)
     - nMOS V_T
     - pMOS beta (uA/V^2 per um)
     - pMOS \|V_T\|
     - Wp/Wn for V_M = VDD/2
   * - typ_1p20V_25C
     - 946
     - 0.397 V
     - 524
     - 0.377 V
     - 1.495
   * - slow_1p08V_125C
     - 562
     - 0.357 V
     - 319
     - 0.343 V
     - 1.513

A centred V_M is taken as the hand estimate of balanced rise and fall, which gives a pMOS finger of
0.74 x 1.495 = 1.11 um.

*Delay.* Section "Delay, Resistance, and Logical Effort" of the same text gives d = gh + p. For a
two-finger inverter of 0.74 um nMOS and 1.11 um pMOS fingers, g (taken as 1, so the slope is tau)
and p were fitted from fanout chains with h = 1 to 5, each edge on its own:

.. list-table::
   :header-rows: 1

   * - Corner
     - tau
     - p
     - rise fit
     - fall fit
     - input capacitance
   * - typ_1p20V_25C
     - 13.23 ps
     - 0.70
     - 13.34 h + 8.99 ps
     - 13.12 h + 9.58 ps
     - 1.81 fF per um of gate
   * - slow_1p08V_125C
     - 20.33 ps
     - 0.73
     - 20.52 h + 14.27 ps
     - 20.14 h + 15.37 ps
     - 1.70 fF per um of gate

For a cell of k times that inverter the tap load gives h = 1 + 2.5 fF / (c_in x gate width), that
is 1.37 for k = 2 and 1.25 for k = 3 at typ.

Choice of k
-----------

The limits are an LSB (mean tap delay) of 45 ps typ and 75 ps slow, 30 ps typ as a stretch goal,
all after place and route. The run takes the smallest k whose pre-layout LSB is at most 90% of the
30 ps stretch goal and of the 75 ps slow limit, to leave room for extraction. Each k is shown at its
own balanced pMOS finger (1.06 um for both):

.. list-table::
   :header-rows: 1

   * - k
     - Corner
     - LSB, hand
     - LSB, run
     - Mismatch, run
   * - 2
     - typ_1p20V_25C
     - 27.46 ps
     - 28.53 ps
     - 0.48 %
   * - 2
     - slow_1p08V_125C
     - 43.22 ps
     - 44.90 ps
     - 0.27 %
   * - 3
     - typ_1p20V_25C
     - 25.81 ps
     - 26.13 ps
     - 0.30 %
   * - 3
     - slow_1p08V_125C
     - 40.53 ps
     - 41.09 ps
     - 0.37 %

k = 2 meets the locked limits but leaves 1.5 ps (5%) below the stretch goal for all extracted
wiring; k = 3 leaves 3.9 ps (13%). The choice is k = 3. The design review's line (3.5 fF side load,
kit ratio) gave 30.7 / 27.6 ps typ for k = 2 / 3; the lighter 2.5 fF load here gives less, as
expected.

Balance
-------

The run sweeps the pMOS finger from 0.99 to 1.17 um in 0.02 um steps at both corners. Rise equals
fall at 1.071 um (typ) and 1.045 um (slow) for k = 3, so no single width balances both corners
exactly. The run takes the grid width with the least worst mismatch over the two corners, 1.06 um,
4.5% narrower than the V_M-centred hand estimate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise, hand
     - Fall, hand
     - Rise, run
     - Fall, run
     - Mismatch, run
     - Slew rise / fall, run
   * - typ_1p20V_25C
     - 25.65 ps
     - 25.97 ps
     - 26.17 ps
     - 26.09 ps
     - 0.30 %
     - 36.4 / 26.2 ps
   * - slow_1p08V_125C
     - 40.22 ps
     - 40.84 ps
     - 41.02 ps
     - 41.17 ps
     - 0.37 %
     - 52.4 / 40.7 ps

The hand rise and fall are for the hand pMOS finger (1.11 um); the run figures are for the chosen
1.06 um. The locked limit is 5% after extraction and the stretch goal 2%. Extracted wiring loads
both edges alike, so the balance should move little, but only signoff can say. The output slews
stay unequal (rise 30% to 40% slower than fall) even with the delays balanced; the flip-flop that
samples the tap sees both.

Switching threshold of the chosen cell
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - V_M, hand (saturation-current balance)
     - V_M, run (DC transfer curve, unloaded)
   * - typ_1p20V_25C
     - 0.598 V
     - 0.603 V
   * - slow_1p08V_125C
     - 0.537 V
     - 0.543 V

The hand expression lands within 6 mV of the simulated curve at both corners, because beta and V_T
were fitted around V_M. The fit is local; it would not predict the currents at full gate drive.

After extraction
----------------

Two runs repeat the line bench above on the drawn cell, one on each kind of netlist that ``signoff
extract`` writes:

- the C-only run, **python -m sprit.sizing --extracted build/postlayout/c -j 2 --pmos-finger
  n1=1.17,1.19,1.21 --pmos-finger A=1.02, 2026-12-20** (24 s with two ngspice processes)
- the RC run, **python -m sprit.sizing --extracted build/postlayout/rc -j 2 --pmos-finger
  n1=1.17,1.19,1.21 --pmos-finger A__label2xt0=1.02, 2026-12-20** (27 s)

Each run takes the cell in three views: from its schematic netlist, from the same netlist with
pre_layout = 0 on every device, and from the extracted netlist. Both write decks, logs and
``summary.txt`` under ``build/postlayout/``, and their summaries are kept there as ``summary_c.txt``
and ``summary_rc.txt``. The ``--pmos-finger`` options concern sprit_clkdrv_8 alone. The RC run names
the driver's input net as the RC netlist does ("sprit_clkdrv_8 sizing", section "After extraction").
The schematic rows of both runs repeat the figures of the sizing run.

Both folders were extracted on 2026-12-20 from the same drawing:

- C-only: ``signoff extract build/postlayout/c_only.toml sprit_tdc_delay sprit_clkdrv_8
  sg13g2_buf_8 sg13g2_inv_1 --to build/postlayout/c --out build/postlayout/signoff_c``, where
  ``c_only.toml`` is ``signoff/sprit.toml`` of commit ac198ec, which has no ``parasitics`` entry
- RC: ``signoff extract build/postlayout/rc.toml sprit_tdc_delay sprit_clkdrv_8 sg13g2_buf_8
  sg13g2_inv_1 --to build/postlayout/rc --out build/postlayout/signoff_rc``, where ``rc.toml`` is
  the same file with ``parasitics = "rc"`` in [library] (``signoff extract signoff/sprit.toml``
  with the same cells, on a ``signoff/sprit.toml`` that sets ``parasitics = "rc"``, wrote the same
  netlists byte for byte)

In the C-only netlist every finger is a device of its own with its drawn diffusion, and the wiring
is capacitance between nets, with no resistance. These netlists are the same, byte for byte, as
those in ``build/postlayout/extracted`` that this section used before, and the C-only run gives
the same figures as the run on them. The RC netlist comes from Magic's resistance extraction. It
holds the same devices and the same capacitance between each pair of nets, spread over the pieces
of each net, and adds the resistance between the pieces. The two extracted columns below therefore
differ by the resistance alone. In the delay element it puts 15 ohm between A and the gates, at
most 10 ohm between each drain and Y, and 6 to 10 ohm between each source and its rail.

The delay element's C-only netlist extracted from the drawing of commit a920a57, before
sprit_clkdrv_8 was redrawn, is the same, and so are its figures in the run on that drawing
("sprit_clkdrv_8 sizing", section "After extraction"). That drawing was not extracted with
resistance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Schematic
     - Extracted, C-only
     - Extracted, RC
   * - typ_1p20V_25C
     - Rise
     - 26.17 ps
     - 25.67 ps
     - 26.04 ps
   * - typ_1p20V_25C
     - Fall
     - 26.09 ps
     - 25.66 ps
     - 26.05 ps
   * - typ_1p20V_25C
     - Mismatch
     - 0.30 %
     - 0.01 %
     - 0.05 %
   * - typ_1p20V_25C
     - LSB
     - 26.13 ps
     - 25.66 ps
     - 26.04 ps
   * - typ_1p20V_25C
     - Slew rise / fall
     - 36.4 / 26.2 ps
     - 35.9 / 26.5 ps
     - 36.4 / 27.0 ps
   * - slow_1p08V_125C
     - Rise
     - 41.02 ps
     - 40.92 ps
     - 41.31 ps
   * - slow_1p08V_125C
     - Fall
     - 41.17 ps
     - 41.28 ps
     - 41.68 ps
   * - slow_1p08V_125C
     - Mismatch
     - 0.37 %
     - 0.89 %
     - 0.89 %
   * - slow_1p08V_125C
     - LSB
     - 41.10 ps
     - 41.10 ps
     - 41.50 ps
   * - slow_1p08V_125C
     - Slew rise / fall
     - 52.4 / 40.7 ps
     - 52.6 / 41.7 ps
     - 53.1 / 42.2 ps

The resistance slows both edges alike, by 0.37 to 0.40 ps at both corners. It raises the LSB by
0.38 ps (1.5%) at typ and 0.40 ps (1.0%) at slow, and leaves the mismatch at 0.05% and 0.89%. On
either netlist extraction moves the LSB by less than 0.5 ps from the schematic and leaves the
mismatch under 0.9% at both corners, well inside the 5% limit and the 2% stretch goal. The RC LSB
at typ is 3.96 ps (13%) below the 30 ps stretch goal. The width stays as sized.

The C-only cell is no slower than the schematic, and the RC cell's LSB exceeds the schematic's only
at slow, by 0.40 ps. The kit's MOS models take pre_layout = 1 by default, which adds an allowance
for the layout's capacitance, and the schematic rows carry it. The extracted netlists set
pre_layout = 0 and give the drawn diffusion and wiring instead. The second view of both runs, the
schematic with pre_layout = 0 on every device, puts the cell at an LSB of 19.41 ps at typ and
30.90 ps at slow without the allowance. The allowance thus adds 6.72 ps to the typ LSB, where the
drawn diffusion and wiring add 6.25 ps, or 6.63 ps with their resistance. At slow the allowance and
the drawn capacitance both add 10.2 ps, and the resistance brings the drawn figure to 10.6 ps. That
view carries no layout capacitance at all, so it serves only to measure the allowance.

The locked pass marks (``delay_match``, ``tdc_lsb_*``) still come from signoff's own benches, which
are not written yet. The figures here are this note's bench on the netlists of ``signoff
extract``, not those marks, and the tap wire is still the 1.0 fF estimate, not the routed line.

Second calculation
------------------

Two kinds of figure for this cell are not simulated again by signoff: the switching threshold and
the Liberty delay tables. Each is compared with a second calculation at both corners by one run,
**python -m sprit.sizing --second, 2026-12-20** (15 s with two ngspice processes, with decks, logs,
``summary.txt`` and ``results.json`` under ``build/second/``). The run starts ``signoff sim
signoff/sprit.toml delay drv8 --out build/second/signoff -j 2`` itself and reads the bench figures
from each run's ``run.log``. It exits non-zero when a comparison is outside its tolerance, and it
stops with a message when a file, a figure or a simulation is missing. The same run checks
sprit_clkdrv_8 ("sprit_clkdrv_8 sizing", section "Second calculation"). Differences are (first -
second) / second, and the margin is the tolerance less the absolute difference.

*Switching threshold.* The hand V_M is the saturation-current balance of "Hand estimate", with the
device fits of this run and the released widths from ``sprit.library`` (2.22 um nMOS, 3.18 um
pMOS). The second figure is V_M from a DC transfer curve of the unloaded extracted cell
(``build/extracted/sprit_tdc_delay.spice``, written by ``signoff extract`` with resistance and
capacitance). The tolerance is 3%, because the fit is taken around V_M and should land within 1%,
while a factor of 2 in the width ratio moves V_M by 5% to 7%.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_M, hand
     - V_M, extracted DC curve
     - Difference
     - Margin (tolerance 3%)
   * - typ_1p20V_25C
     - 0.598 V
     - 0.603 V
     - -0.85 %
     - 2.15 %
   * - slow_1p08V_125C
     - 0.537 V
     - 0.543 V
     - -0.96 %
     - 2.04 %

The extracted curve gives the same V_M as the schematic ("Switching threshold of the chosen cell")
to the millivolt, as expected for a DC figure. The test ``test_what_each_comparison_catches`` in
``tests/test_sizing.py`` puts one wrong input into the comparison, with this run's typical figures.
A pMOS width twice the released one moves the hand V_M by +5.3%, half the width by -6.8%, and
exchanged nMOS and pMOS fits by +6.1%, so each fails. A fault that moves both figures alike, such
as a wrong model section in both runs, would pass. The comparison says nothing about delay.

*Liberty tables.* The second figures are ``rise_ps`` and ``fall_ps`` of signoff's delay bench
(``benches/delay.sp``, the fifth cell of a line of ten, each output loaded by ``cdpin`` and
``cwire``). The first figures are ``cell_rise`` and ``cell_fall`` of sprit_tdc_delay in
``views/lib/sprit_<corner>.lib``, interpolated bilinearly at the bench's own input edge and load.
The output rises on the falling input, so ``cell_rise`` is read at ``input_fall_ps`` and
``cell_fall`` at ``input_rise_ps``. The load is pin A's ``capacitance`` from the same Liberty (the
next cell's input) plus ``cdpin`` (1.5 fF) and ``cwire`` (1.61 fF), both read from the deck. The
run fails if either is missing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Input edge, bench
     - Load
     - Liberty
     - Bench
     - Difference
     - Margin (tolerance 10%)
   * - typ_1p20V_25C
     - Rise
     - 28.03 ps (falling)
     - 11.75 fF
     - 28.74 ps
     - 27.02 ps
     - +6.34 %
     - 3.66 %
   * - typ_1p20V_25C
     - Fall
     - 37.55 ps (rising)
     - 11.75 fF
     - 28.09 ps
     - 27.02 ps
     - +3.97 %
     - 6.03 %
   * - slow_1p08V_125C
     - Rise
     - 43.94 ps (falling)
     - 11.40 fF
     - 45.04 ps
     - 42.90 ps
     - +5.01 %
     - 4.99 %
   * - slow_1p08V_125C
     - Fall
     - 55.00 ps (rising)
     - 11.40 fF
     - 43.98 ps
     - 43.26 ps
     - +1.67 %
     - 8.33 %

Both figures come from signoff extract's netlist of the cell and the same models, but not from the
same circuit. The Liberty was characterised with a straight ramp into a fixed capacitor, and its
pin capacitance is the charge of a whole input edge, including the charge drawn while the cell's
own output switches. In the bench the cell is driven by the previous cell's edge and loaded by the
next cell's gate, whose output switches mostly after the measured cell's 50% point. The Liberty
reads 1.7% to 6.3% slower than the bench at all four points, so a tolerance of a few percent would
fail the released tables. The run does not separate the two causes. The tolerance is 10%, which the
faults below still exceed.

The same test shows what the comparison catches at the typical corner. Reading each table at the
other input edge moves the rise by +17.4%, and exchanging ``cell_rise`` and ``cell_fall`` moves the
fall by +17.4%. Leaving pin A's capacitance out of the load moves both edges by -25% to -28%. Each
of these fails, as would a factor of 2 in the Liberty's delays or units. Exchanging the bench's own
rise and fall is not caught (+6.4% and +4.0%), because the cell is balanced, and the test lists it
as a miss. An error in ``cdpin`` or ``cwire`` is not caught either, because the bench and the
lookup read the same values. Each table is checked at one point, between its 20 ps and 100 ps slews and
its 9.65 fF and 17 fF loads, so the rest of the 7 by 7 tables rests on the characteriser alone.
