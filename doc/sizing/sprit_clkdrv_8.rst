sprit_clkdrv_8 sizing
=====================

Non-inverting clock driver, X = A, made of two inverting stages with the final one 8x and an input
capacitance no larger than sg13g2_buf_8's. The pre-layout search chose a final pMOS finger of
1.17 um, and the drawn cell uses 1.19 um, for the reason given in "After extraction". Every figure
here outside "After extraction" is pre-layout and for the 1.17 um choice. It comes from schematic
netlists with the kit's models (``cornerMOSlv.lib``, ``mos_tt`` and ``mos_ss``) and no extraction.
sg13g2_buf_8 is simulated from the kit's own netlist (``sg13g2_stdcell.spice``). The pass marks
(``drv8_rise``, ``drv8_fall``, ``drv8_cin``, ``drv8_skew``) come from signoff after extraction, not
from this note.

All figures before "After extraction" come from one run, **python -m sprit.sizing, 2026-12-20**
(about a minute with three ngspice processes, with decks, logs and ``summary.txt`` under
``build/sizing/``). Where a table says "run" it means that run.

Result
------

.. list-table::
   :header-rows: 1

   * - Stage
     - nMOS fingers x width
     - pMOS fingers x width
     - Gate width
   * - 1 (input)
     - 3 x 0.72 um
     - 3 x 1.04 um
     - 5.28 um (buf_8: 5.58 um)
   * - 2 (output, 8x)
     - 8 x 0.74 um
     - 8 x 1.19 um (9.52 um)
     - 15.44 um (buf_8: 14.88 um)

These are the drawn sizes. The pre-layout choice for stage 2's pMOS was 8 x 1.17 um (9.36 um, with
15.28 um of gate in the stage), and the sections up to "After extraction" describe that choice.
All devices are sg13_lv_nmos / sg13_lv_pmos with L = 0.13 um, all finger widths inside the row
template (nMOS at most 0.96 um, pMOS at most 1.24 um, 10 nm grid). The final nMOS is 8 times
sg13g2_inv_1's, and the pMOS widths of both stages are set for balance.

Bench
-----

A straight ramp (40 ps from 10% to 90%) drives an sg13g2_inv_1, which drives the cell's A, and X
drives 100 fF. Delays are from A to X, 50% to 50%, rise (X rising) and fall separately. Slews are
10% to 90%. The input capacitance is the charge an ideal ramp source gives to A (X still loaded
with 100 fF), mean of both edges, divided by VDD. The maximum time step is 1/50 of the input slew
(0.8 ps), and a run at 1/200 moved no delay by more than 0.02 ps. sg13g2_buf_8 sits on the same
bench.

Hand estimate
-------------

"CMOS Circuit Fundamentals", section "Delay, Resistance, and Logical Effort", gives d = gh + p and a
stage effort near three to four. g (taken as 1, so the slope is tau) and p of our inverter were
fitted from fanout chains (h = 1 to 5) of a two-finger inverter with 0.74 um nMOS and 1.11 um pMOS
fingers (the V_M-centred ratio of "sprit_tdc_delay sizing", section "Hand estimate"):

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

With stage 1 at 5.28 um of gate, the path effort is H = 100 fF / C_in = 10.5 (typ) and 11.1 (slow),
so two stages at equal effort want sqrt(H) = 3.2 to 3.3 each and a final stage of about 17 um of
gate. The 8x final stage of the pre-layout choice (15.28 um) gives h1 = 2.89 and h2 = 3.62 (typ) /
3.84 (slow), close to that. As the design review found, buf_8's input and an 8x output leave logical
effort nothing to choose except how each stage's width is split between nMOS and pMOS.

The input budget is 95% of buf_8's gate width, 5.30 um, rounded down to 3 x (0.72 + 1.04) = 5.28 um.
The 5% is room for the extracted wiring on A. The hand delays use the fits above: X rises after the
first stage's fall and the second stage's rise, and falls after the first stage's rise and the
second stage's fall.

Balance
-------

The run simulates a grid at both corners: the stage 1 budget split five ways (nMOS finger 0.70 to
0.78 um, the pMOS finger taking the rest) times the stage 2 pMOS finger from 1.08 to 1.24 um in
10 nm steps, 85 points. It keeps the points with an input capacitance ratio of at most 0.95 and a
skew of at most 0.5% at both corners (room for extraction below the 2% limit) and takes the one
whose worst delay ratio to buf_8 is least, (3 x 0.72, 3 x 1.04) and (8 x 0.74, 8 x 1.17). Two
points qualified. The other, (3 x 0.70, 3 x 1.06) and (8 x 0.74, 8 x 1.22), has a worst ratio of
1.035. The skew moves by about 0.7% between the corners, so the window at both corners is narrow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Rise, hand
     - Fall, hand
     - Rise, run
     - Fall, run
     - Skew, run
     - Slew rise / fall, run
   * - typ_1p20V_25C
     - sprit_clkdrv_8
     - 104.85 ps
     - 104.69 ps
     - 102.89 ps
     - 102.51 ps
     - +0.37 %
     - 84.7 / 71.4 ps
   * - typ_1p20V_25C
     - sg13g2_buf_8
     - 103.17 ps
     - 102.94 ps
     - 104.29 ps
     - 99.36 ps
     - +4.84 %
     - 87.3 / 70.1 ps
   * - slow_1p08V_125C
     - sprit_clkdrv_8
     - 166.76 ps
     - 166.40 ps
     - 161.06 ps
     - 161.64 ps
     - -0.36 %
     - 130.1 / 114.9 ps
   * - slow_1p08V_125C
     - sg13g2_buf_8
     - 164.31 ps
     - 163.82 ps
     - 163.13 ps
     - 157.05 ps
     - +3.80 %
     - 134.2 / 112.9 ps

Skew is (rise - fall) over the mean, and the limit is on its absolute value. The hand estimate uses
one P/N ratio for every stage, so it cannot show buf_8's own imbalance. It lands within 4% of the
run.

Ratios to sg13g2_buf_8
----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise ratio, hand
     - Fall ratio, hand
     - Rise ratio, run
     - Fall ratio, run
     - Input capacitance, hand (gate width)
     - Input capacitance, run
   * - typ_1p20V_25C
     - 1.016
     - 1.017
     - 0.987
     - 1.032
     - 0.946
     - 0.947 (9.18 fF / 9.69 fF)
   * - slow_1p08V_125C
     - 1.015
     - 1.016
     - 0.987
     - 1.029
     - 0.946
     - 0.947 (8.63 fF / 9.11 fF)

The locked limits are 1.05 for each delay ratio, 1.0 for the input capacitance ratio and 2% skew,
all after extraction. buf_8 rises 3.8% to 4.8% slower than it falls. A balanced driver with no more
input capacitance sits near buf_8's mean delay, so its fall ratio is about 1.03 and its rise ratio
about 0.99. The stretch rows (both ratios at most 1.0) cannot be met together with the balance at
this input capacitance. Timed from the inv_1 input instead of A, the ratios are 0.983 (rise) and
1.018 (fall) at typ and 0.983 / 1.017 at slow. That path includes inv_1's own imbalance, so it is
not the skew measure.

After extraction
----------------

The post-layout runs repeat the bench above on the drawn cell in three views: from its schematic
netlist, from the same netlist with pre_layout = 0 on every device, and from an extracted netlist.
sg13g2_buf_8 and the sg13g2_inv_1 that drives A are taken the same way, from the kit's netlist in
the schematic rows (with pre_layout = 0 in the second view) and from ``signoff extract`` of the
kit's layouts in the extracted rows. With ``--pmos-finger NET=W``, a run also repeats the bench on
the extracted netlist with the pMOS fingers that NET gates set to W um. Their diffusion areas and
perimeters are rescaled as a drawn finger of that width would have them, and the wiring is left as
extracted.

The extracted netlists were written on 2026-12-20 from the same drawing into three folders:

- C-only, by ``signoff extract build/postlayout/c_only.toml sprit_tdc_delay sprit_clkdrv_8
  sg13g2_buf_8 sg13g2_inv_1 --to build/postlayout/c --out build/postlayout/signoff_c``, where
  ``c_only.toml`` is ``signoff/sprit.toml`` of commit ac198ec, which has no ``parasitics`` entry
- RC, by ``signoff extract build/postlayout/rc.toml sprit_tdc_delay sprit_clkdrv_8 sg13g2_buf_8
  sg13g2_inv_1 --to build/postlayout/rc --out build/postlayout/signoff_rc``, where ``rc.toml`` is
  the same file with ``parasitics = "rc"`` in [library] (``signoff extract signoff/sprit.toml``
  with the same cells, on a ``signoff/sprit.toml`` that sets ``parasitics = "rc"``, wrote the same
  netlists byte for byte)
- RC with buf_8 in RC too, by ``signoff extract build/postlayout/rc_buf8.toml sprit_tdc_delay
  sprit_clkdrv_8 sg13g2_buf_8 sg13g2_inv_1 --to build/postlayout/rc_buf8 --out
  build/postlayout/signoff_rc_buf8``, where ``rc_buf8.toml`` is ``rc.toml`` with a [[cell]] entry
  for sg13g2_buf_8 that gives the kit's GDS, CDL and LEF and ``parasitics = "rc"``

In the C-only netlist every finger is a device of its own with its drawn diffusion, and the wiring
is capacitance between nets, with no resistance. These netlists are the same, byte for byte, as
those in ``build/postlayout/extracted`` that this section used before. The RC netlist comes from
Magic's resistance extraction. It holds the same devices and the same capacitance between each
pair of nets, spread over the pieces of each net, and adds the resistance between the pieces. In
sprit_clkdrv_8 that is 15 ohm between A and stage 1's gates, 21 to 25 ohm between stage 1's drains
and stage 2's gates (n1), and at most 11 ohm between each drain of stage 2 and X.

The ``parasitics`` entry in [library] reaches only the library's own cells. Under ``rc.toml``,
signoff extracted sg13g2_buf_8 and sg13g2_inv_1 without resistance too, with no resistance step in
their scripts and no error, and their netlists in ``build/postlayout/rc`` are the same, byte for
byte, as in ``build/postlayout/c``. Listed as a cell of its own in ``rc_buf8.toml``, sg13g2_buf_8 is
extracted with resistance, and netgen matches that netlist to the kit's CDL. The other three
netlists in ``build/postlayout/rc_buf8`` are the same as in ``build/postlayout/rc``, so the inv_1
that drives A stays C-only in every run.

The runs on these folders, 24 to 39 s each with two ngspice processes, with decks, logs and
``summary.txt`` under ``build/postlayout/`` (kept there as ``summary_c.txt``, ``summary_rc.txt``
and ``summary_rc_buf8.txt``), are:

- the C-only run, **python -m sprit.sizing --extracted build/postlayout/c -j 2 --pmos-finger
  n1=1.17,1.19,1.21 --pmos-finger A=1.02, 2026-12-20**
- the RC run, **python -m sprit.sizing --extracted build/postlayout/rc -j 2 --pmos-finger
  n1=1.17,1.19,1.21 --pmos-finger A__label2xt0=1.02, 2026-12-20**
- the RC run with buf_8, **python -m sprit.sizing --extracted build/postlayout/rc_buf8 -j 2
  --pmos-finger n1=1.17,1.19,1.21 --pmos-finger A__label2xt0=1.02, 2026-12-20**

In the RC netlist A reaches stage 1's gates through its 15 ohm resistor, and Magic names the gate
side of it A__label2xt0. With ``--pmos-finger A=1.02`` the RC run stops at once with "net A gates no
pMOS", so the two RC runs name that net instead, which sets the same three fingers. Stage 2's gates
are on n1 in both netlists. The C-only run gives the same figures as the earlier run on
``build/postlayout/extracted``. The two RC runs give the same sprit_clkdrv_8 figures and differ
only in buf_8 and the ratios to it.

The cell as first drawn, with 1.17 um pMOS fingers in stage 2, is the drawing of commit a920a57. It
was rebuilt from an export of that commit (``git archive a920a57``) at ``build/postlayout/a920a57``
with ``python -m sprit.build --out build`` (the command that ``make cells`` runs) and extracted
there with ``signoff extract signoff/sprit.toml sprit_tdc_delay sprit_clkdrv_8 sg13g2_buf_8
sg13g2_inv_1 --to build/postlayout/extracted --out build/postlayout/signoff``, which wrote C-only
netlists. The run **python -m sprit.sizing --extracted
build/postlayout/a920a57/build/postlayout/extracted -j 2 --pmos-finger n1=1.19,1.21 --pmos-finger
A=1.02, 2026-12-20**, made from the present tree, gives its extracted figures. Its schematic rows
are the present CDL's and are not used here. Every locked limit held, but the skew rose from +0.37%
to +1.38% at typ and from -0.36% to +0.52% at slow. Both corners leaned the same way (X rising
late), and typ kept only 0.62% of the 2% limit. The first drawing was not extracted with resistance.

The table below comes from the three runs. Each row sets the pMOS fingers of one stage of the
extracted cell. The 1.17 um row approximates the first drawing, because its wiring is the 1.19 um
drawing's. The rescaled fingers have the same diffusion as the first drawing's extracted fingers,
and the wiring capacitances of the two netlists differ by 3 aF at most. The row's C-only delays
agree with the run on the first drawing to within 0.02 ps. The input capacitance ratio is the same
in all three runs.

.. list-table::
   :header-rows: 1

   * - Change from the drawn cell
     - Skew typ / slow, C-only
     - Skew typ / slow, RC
     - Worst delay ratio, C-only
     - Worst delay ratio, RC
     - Worst delay ratio, RC with buf_8
     - Input capacitance ratio
   * - stage 2 pMOS finger 1.17 um (approximates the first drawing)
     - +1.38 % / +0.52 %
     - +1.35 % / +0.51 %
     - 1.003
     - 1.015
     - 1.002
     - 0.922
   * - none (stage 2 pMOS finger 1.19 um)
     - +0.62 % / -0.21 %
     - +0.59 % / -0.21 %
     - 1.006
     - 1.019
     - 1.005
     - 0.922
   * - stage 2 pMOS finger 1.21 um
     - -0.12 % / -0.91 %
     - -0.14 % / -0.91 %
     - 1.010
     - 1.022
     - 1.009
     - 0.922
   * - stage 1 pMOS finger 1.02 um
     - -0.29 % / -1.07 %
     - -0.30 % / -1.07 %
     - 1.013
     - 1.025
     - 1.012
     - 0.914

The skew moves by about 0.8% between the corners, so the best a single width can do is to put the
two corners on either side of zero. Among the stage 2 widths, 1.19 um keeps the larger of the two
skews smallest, at 0.62% (0.59% with resistance). The resistance moves no skew by more than 0.03%
and keeps the order of the rows in worst delay ratio, so the choice of 1.19 um stands on the RC
netlist.

The other remedy was to narrow stage 1's pMOS to 1.02 um and leave stage 2 at 1.17 um. The run on
the first drawing gives that change a skew of +0.48% / -0.34%, a worst delay ratio of 1.009 and an
input capacitance ratio of 0.914. It centres the skew about as well, but it slows the fall more and
changes the input stage. The drawn cell therefore uses 1.19 um in stage 2, and stage 1 stays as
sized. On the drawn cell, where stage 2 is already at 1.19 um, the same change overshoots to -0.29%
/ -1.07%, as the last row shows.

These rows replace figures from earlier side runs, whose script was not kept. The run on the first
drawing repeats every one of those figures. Two rows of the table above differ from them because
they are now taken on the drawn cell. The 1.17 um row's worst delay ratio moved from 1.002 to 1.003,
although both are 1.0025 to four places. The stage 1 row's skew moved by -0.77% at typ and -0.73% at
slow, and its worst delay ratio from 1.009 to 1.013.

The same runs give the drawn cell's own figures in the two tables below, both for the drawn 1.19 um
fingers. The schematic column is the same in all three runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - sprit_clkdrv_8
     - Schematic
     - Extracted, C-only
     - Extracted, RC
   * - typ_1p20V_25C
     - Rise
     - 102.56 ps
     - 100.86 ps
     - 102.12 ps
   * - typ_1p20V_25C
     - Fall
     - 102.99 ps
     - 100.24 ps
     - 101.51 ps
   * - typ_1p20V_25C
     - Skew
     - -0.42 %
     - +0.62 %
     - +0.59 %
   * - typ_1p20V_25C
     - Input capacitance
     - 9.18 fF
     - 8.47 fF
     - 8.47 fF
   * - slow_1p08V_125C
     - Rise
     - 160.56 ps
     - 160.39 ps
     - 161.68 ps
   * - slow_1p08V_125C
     - Fall
     - 162.35 ps
     - 160.72 ps
     - 162.02 ps
   * - slow_1p08V_125C
     - Skew
     - -1.11 %
     - -0.21 %
     - -0.21 %
   * - slow_1p08V_125C
     - Input capacitance
     - 8.63 fF
     - 8.13 fF
     - 8.13 fF

In the table of ratios, the RC column sets the RC driver against the C-only buf_8 of
``build/postlayout/rc``, and the column "RC with buf_8" sets it against buf_8 extracted with
resistance too.

.. list-table::
   :header-rows: 1

   * - Corner
     - sg13g2_buf_8 and ratios
     - Schematic
     - Extracted, C-only
     - Extracted, RC
     - Extracted, RC with buf_8
   * - typ_1p20V_25C
     - buf_8 rise / fall
     - 104.29 / 99.36 ps
     - 105.41 / 99.63 ps
     - 105.41 / 99.64 ps
     - 106.74 / 100.97 ps
   * - typ_1p20V_25C
     - buf_8 input capacitance
     - 9.69 fF
     - 9.19 fF
     - 9.19 fF
     - 9.19 fF
   * - typ_1p20V_25C
     - Rise ratio
     - 0.983
     - 0.957
     - 0.969
     - 0.957
   * - typ_1p20V_25C
     - Fall ratio
     - 1.037
     - 1.006
     - 1.019
     - 1.005
   * - typ_1p20V_25C
     - Input capacitance ratio
     - 0.947
     - 0.922
     - 0.922
     - 0.922
   * - slow_1p08V_125C
     - buf_8 rise / fall
     - 163.13 / 157.05 ps
     - 167.61 / 160.19 ps
     - 167.61 / 160.19 ps
     - 168.99 / 161.57 ps
   * - slow_1p08V_125C
     - buf_8 input capacitance
     - 9.11 fF
     - 8.83 fF
     - 8.83 fF
     - 8.83 fF
   * - slow_1p08V_125C
     - Rise ratio
     - 0.984
     - 0.957
     - 0.965
     - 0.957
   * - slow_1p08V_125C
     - Fall ratio
     - 1.034
     - 1.003
     - 1.011
     - 1.003
   * - slow_1p08V_125C
     - Input capacitance ratio
     - 0.947
     - 0.921
     - 0.921
     - 0.921

Every locked limit holds on every extracted netlist. The resistance slows the driver by 1.26 to
1.30 ps on each edge at both corners, about 1.3% at typ and 0.8% at slow. Both edges move alike, so
the skew stays at +0.59% at typ and -0.21% at slow, which leaves at least 1.41% of the 2% limit.
The input capacitance does not move, because the charge into A does not depend on the resistance in
its path.

Extracted with resistance too, buf_8 slows by 1.33 to 1.38 ps on each edge, about as much as the
driver. With both cells extracted with resistance, the ratios move from the C-only ones by 0.001 at
most, to a rise ratio of 0.957 at both corners and a fall ratio of 1.005 at typ and 1.003 at slow.
Against the C-only buf_8 of ``build/postlayout/rc`` only the driver carries the resistance, and the
fall ratio reads 1.019 at typ and 1.011 at slow. Those ratios set an RC netlist against a C-only
one, and they are shown because signoff writes the kit cells that way. buf_8's netlist is the same
in the C-only and RC runs. Its typ fall differs by 0.01 ps between them (99.63 and 99.64 ps) because
it shares a deck, and so the time steps, with the driver.

The run on the first drawing, with its fingers rescaled to 1.19 um, agrees with the C-only figures
to within 0.02 ps. The wider pMOS moved the fall ratio from the first drawing's 1.002 at typ and
1.000 at slow to 1.006 and 1.003, so the stretch rows (both ratios at most 1.0) are missed by the
fall ratio alone, by 0.6% at typ and 0.3% at slow. With buf_8 in RC too, they are missed by 0.5%
and 0.3%. The input capacitance is the same as on the first drawing, since stage 1 is unchanged.
The schematic column now leans the other way (-0.42% at typ, -1.11% at slow), because the width was
set for the extracted netlist, which is what the limit applies to.

Both input capacitances are lower after extraction, because the kit's MOS models add an allowance
for layout capacitance by default (pre_layout = 1) that the extracted netlist replaces with the
drawn diffusion and wiring (pre_layout = 0). The runs' second view measures that allowance. With
pre_layout = 0 on every device of the schematic, the cell's input capacitance is 6.10 fF at typ and
5.76 fF at slow (sg13g2_buf_8's is 6.43 fF and 6.07 fF). The allowance thus adds 3.08 fF at typ,
where the drawn diffusion and wiring add 2.37 fF on either extracted netlist. That view carries no
layout capacitance at all, so it serves only to measure the allowance. Its delays (80.40 ps rise
and 78.49 ps fall at typ) are not figures of the cell.

The locked pass marks (``drv8_rise``, ``drv8_fall``, ``drv8_cin``, ``drv8_skew``) still come from
signoff's own benches, which are not written yet. The figures here are this note's bench on the
netlists of ``signoff extract``, not those marks.

Second calculation
------------------

The driver's delay is compared with the hand estimate at both corners by the run **python -m
sprit.sizing --second, 2026-12-20** (15 s with two ngspice processes, with decks, logs,
``summary.txt`` and ``results.json`` under ``build/second/``). The run starts ``signoff sim
signoff/sprit.toml delay drv8 --out build/second/signoff -j 2`` itself and reads the bench figures
from each run's ``run.log``. It exits non-zero when a comparison is outside its tolerance, and it
stops with a message when a file, a figure or a simulation is missing. The same run checks
sprit_tdc_delay ("sprit_tdc_delay sizing", section "Second calculation").

The hand figure is d = gh + p of "Hand estimate", summed over the two stages. g and p come from this
run's fanout chains of the same unit inverter (two fingers of 0.74 um nMOS and 1.11 um pMOS), which
repeat the fits in that section to the digits shown there. The stage sizes are the released ones,
from ``sprit.library`` through ``driver_stages``, with 5.28 um of gate in stage 1 and 15.44 um in
stage 2. That gives h1 = 2.92 and h2 = 3.58 (typ) / 3.80 (slow). X rises when stage 1's output
falls, so the hand rise is stage 1's fall plus stage 2's rise. The second figures are ``rise_ps``
and ``fall_ps`` of signoff's drv8 bench (``benches/drv8.sp``) on signoff's extracted netlists, timed
from A to X. They agree with the RC column of "After extraction" to the 0.01 ps shown there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Hand (d = gh + p)
     - drv8 bench
     - Difference
     - Margin (tolerance 10%)
   * - typ_1p20V_25C
     - Rise
     - 104.75 ps
     - 102.12 ps
     - +2.57 %
     - 7.43 %
   * - typ_1p20V_25C
     - Fall
     - 104.60 ps
     - 101.51 ps
     - +3.04 %
     - 6.96 %
   * - slow_1p08V_125C
     - Rise
     - 166.56 ps
     - 161.68 ps
     - +3.02 %
     - 6.98 %
   * - slow_1p08V_125C
     - Fall
     - 166.22 ps
     - 162.02 ps
     - +2.60 %
     - 7.40 %

Differences are (hand - bench) / bench. The tolerance is 10%. The chains that give g and p have
input edges and finger parasitics of their own, and the hand ignores the wiring, so the estimate
cannot be expected much closer than the 4% it reached before layout. A factor of 2 in any term of
the estimate moves it by at least 15%. The hand figures sit 0.1 to 0.2 ps below those of "Hand
estimate" because the drawn stage 2 has 1.19 um pMOS fingers, not 1.17 um.

The test ``test_what_each_comparison_catches`` in ``tests/test_sizing.py`` puts one wrong input into
the comparison, with this run's typical figures. Twice the load moves the hand delay by +49%, half
of stage 2's gate by +30% and twice stage 1's gate by -16%, so each fails. Exchanging rise and fall
is not caught (+2.4% and +3.2%), because the driver is balanced to within 0.6% at both corners, and
the test lists it as a miss. The skew is judged by signoff's own
``drv8_skew`` row, not by this comparison. The comparison also leaves out sg13g2_buf_8 and the
ratios to it, which signoff's drv8 bench measures directly.
