Cells
=====

Every cell sits in the kit's 3.78 um row on the 0.48 um CoreSite, with Metal1 rails 0.44 um wide,
a substrate tap under VSS and a well tap under VDD, so it needs no tap cells. Signal pins are on
Metal1, each covering a crossing of a Metal1 track (y = 0.42 k) and a Metal2 track (x = 0.48 k).
Ports are listed in the order of the cell's subcircuit line, which the LEF follows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - PCell
     - State
   * - sprit_tdc_delay
     - Y = !A, rise and fall delay matched into the tap load
     - A Y VDD VSS
     - DelayElement
     - drawn, clean in drc, lvs, abutment and lef; characterised at both corners (largest load 30 fF)
   * - sprit_clkdrv_8
     - X = A, two stages, final stage 8x
     - A X VDD VSS
     - TaperedDriver
     - drawn, clean in drc, lvs, abutment and lef; characterised at both corners (largest load 120 fF)
   * - sprit_dco_stage
     - Y = !A, current-starved, speed set by T0..T3
     - A T0 T1 T2 T3 Y VBN VBP VDD VSS
     - DelayStage
     - drawn (30.72 um), clean in drc, abutment, lvs, pex, lef and original; not characterised yet
   * - sprit_dco_start
     - Y = !(A & EN), starved like a stage
     - A EN T0 T1 T2 T3 Y VBN VBP VDD VSS
     - DelayStage (start)
     - drawn (40.80 um), clean in drc, abutment, lvs, pex, lef and original; not characterised yet
   * - sprit_dco_bias
     - replica bias for the starved stages
     - T0 T1 T2 T3 VBN VBP VDD VSS
     - ReplicaBias
     - drawn (191.52 um), clean in drc, abutment, lvs, pex, lef and original; no logic, the bias
       bench stands in
   * - sprit_pfd, sprit_tdc_dff, sprit_tdc_end, sprit_clkdrv_4, sprit_clkdrv_16
     - see the plan's cell table
     -
     -
     - not built

The port lists of the cells not built yet are the plan's and may be reordered when they are drawn.

DelayElement
------------

One inverter of ``strength`` times sg13g2_inv_1's nMOS (0.74 um), with a pMOS of ``pn_ratio`` times
the nMOS width, in ``fingers`` fingers. ``width_sites`` widens the cell to a given number of sites,
so that it can be placed at the pitch of its flip-flop. The sizing is in
``doc/sizing/sprit_tdc_delay.rst``.

TaperedDriver
-------------

A chain of ``stages`` inverters whose last stage has ``strength`` times sg13g2_inv_1's nMOS in
``fingers`` fingers. Each stage is ``taper`` times weaker than the one it drives, and ``pn_ratio``
gives the pMOS to nMOS width of each stage, so rise and fall can be balanced. An even stage count
gives X = A. The sizing of sprit_clkdrv_8 is in ``doc/sizing/sprit_clkdrv_8.rst``.

DelayStage
----------

A current-starved inverter with a 2x core (``core_nmos``, ``core_pmos`` in ``core_fingers``), a
base leg and ``bits`` unit legs on each side (``leg_nmos``, ``leg_pmos`` in ``leg_fingers``), and
per bit a local inverter, transmission gates from VBN and VBP to the leg gates, and clamps to the
rails. The base pull-down leg sits behind a transmission gate in both variants. With ``start`` the
cell takes EN, which gates every pull-down leg and turns on the pMOS from Y to VDD; without it that
pMOS is drawn with its gate on VDD. The core, the legs, the pMOS on Y and the base switch sit at the
same offsets in both variants, so the A to Y path is the same layout. Metal2 besides the two bias
pins is used for short straps across the bit slices and for the VBN, VBP, gnb and EN lanes, which
Metal1 cannot carry past the core's columns; the LEF declares them as obstructions. The schematics
are written by ``python -m sprit.schematic`` from ``sprit/library.py``, and the sizing is in
``doc/sizing/sprit_dco_stage.rst``.

ReplicaBias
-----------

A reference of ``bits`` + 1 rppd units (``res_width`` by ``res_length``, each drawn as two straight
pieces in series) into a diode-connected replica of one stage's pull-down network at VBN, the four
switched units fed from VDD by pMOS switches; a second branch sets VBP so that its pull-up replica
carries the same current; MOS decoupling of ``decap_nmos`` on VBN and ``decap_pmos`` on VBP at a
gate length of ``decap_length``. The long nets run on horizontal Metal2 straps between the two bias
pin tracks, declared in the LEF as obstructions. The sizing is in ``doc/sizing/sprit_dco_bias.rst``.

Requirements on the DCO cells
-----------------------------

A PLL changes the tune code while the ring runs. Connecting a switched leg's gate from VSS to VBN
shares charge between the leg gates and the VBN line (VBP likewise), so the bias falls before the
bias cell restores it, and the ring slows down on a step that should speed it up. The tune bench
steps the code with the ring running (0 to 1, 1 to 0, 0 to 4, 4 to 0 and 3 to 4, chained in one
transient a corner) on the routed block. Two locked rows bound the result at both corners:
``dco_tune_wrong_way`` the largest period after a step beyond the old settled period in the wrong
direction, and ``dco_tune_settle`` the time until every period stays within 1% of the new settled
period, each at the worst step. Their limits are in ``signoff/sprit.limits.toml``.

The bias cell's output drive and the decoupling on VBN and VBP are sized to meet both rows. They
stand as ``sprit:spec:dco_tune_wrong_way`` and ``sprit:spec:dco_tune_settle`` in
``signoff/pending`` until the DCO cells and the tune bench exist.
