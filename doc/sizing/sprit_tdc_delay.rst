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

The run **python -m sprit.sizing --extracted build/postlayout/extracted -j 2 --pmos-finger
n1=1.17,1.19,1.21 --pmos-finger A=1.02, 2026-12-20** repeats the line bench above on the drawn cell
in three views: from its schematic netlist, from the same netlist with pre_layout = 0 on every
device, and from the netlist that ``signoff extract`` wrote the same day (decks, logs and
``summary.txt`` under ``build/postlayout/``). The ``--pmos-finger`` options concern sprit_clkdrv_8
alone. The netlists come from ``signoff extract signoff/sprit.toml sprit_tdc_delay sprit_clkdrv_8
sg13g2_buf_8 sg13g2_inv_1 --to build/postlayout/extracted --out build/postlayout/signoff``. This is
the C-only netlist that signoff simulates. Every finger is a device of its own with its drawn
diffusion, and the wiring is capacitance between nets, with no resistance. The schematic rows repeat
the figures of the sizing run. The delay element's netlist extracted from the drawing of commit
a920a57, before sprit_clkdrv_8 was redrawn, is the same, and so are its figures in the run on that
drawing ("sprit_clkdrv_8 sizing", section "After extraction").

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Rise
     - Fall
     - Mismatch
     - LSB
     - Slew rise / fall
   * - typ_1p20V_25C
     - schematic
     - 26.17 ps
     - 26.09 ps
     - 0.30 %
     - 26.13 ps
     - 36.4 / 26.2 ps
   * - typ_1p20V_25C
     - extracted
     - 25.67 ps
     - 25.66 ps
     - 0.01 %
     - 25.66 ps
     - 35.9 / 26.5 ps
   * - slow_1p08V_125C
     - schematic
     - 41.02 ps
     - 41.17 ps
     - 0.37 %
     - 41.10 ps
     - 52.4 / 40.7 ps
   * - slow_1p08V_125C
     - extracted
     - 40.92 ps
     - 41.28 ps
     - 0.89 %
     - 41.10 ps
     - 52.6 / 41.7 ps

Extraction moves the LSB by less than 0.5 ps and leaves the mismatch under 0.9% at both corners,
well inside the 5% limit and the 2% stretch goal. The width stays as sized.

The extracted cell is no slower than the schematic. The kit's MOS models take pre_layout = 1 by
default, which adds an allowance for the layout's capacitance, and the schematic rows carry it. The
extracted netlist sets pre_layout = 0 and gives the drawn diffusion and wiring instead. The run's
second view, the schematic with pre_layout = 0 on every device, puts the cell at an LSB of 19.41 ps
at typ and 30.90 ps at slow without the allowance. The allowance thus adds 6.72 ps to the typ LSB,
where the drawn diffusion and wiring add 6.25 ps. At slow both add 10.2 ps. That view carries no
layout capacitance at all, so it serves only to measure the allowance.

The locked pass marks (``delay_match``, ``tdc_lsb_*``) still come from signoff's own benches, which
are not written yet. The figures here are this note's bench on signoff's netlist, not those marks,
and the tap wire is still the 1.0 fF estimate, not the routed line.
