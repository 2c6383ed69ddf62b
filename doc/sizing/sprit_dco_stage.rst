sprit_dco_stage sizing
======================

A current-starved inverter, Y = !A, used as a stage of the seven-stage DCO. An inverter core sits
over one starving device on each side, and the signal path is never more than two devices high. Each
side has a base leg and four unit legs in parallel. The gate of every switched leg is connected by a
local transmission gate to VBN (VBP on the pull-up side) or clamped to VSS (VDD) under T0..T3, so
the thermometer code sets how many legs conduct. sprit_dco_start is the same circuit with EN acting
on the leg gates and on a pMOS from Y to VDD, never in the signal path. The bias cell that sets VBN
and VBP is sized in "sprit_dco_bias sizing".

Every figure here outside "After extraction" is pre-layout. It comes from schematic netlists with
the kit's models (``cornerMOSlv.lib`` and ``cornerRES.lib``, typ_1p20V_25C and slow_1p08V_125C) and
no extraction. The pass marks (``start_match``, ``dco_*``) come from signoff after extraction and
place and route, not from this note.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Total width
     - Fingers
   * - Core nMOS, core pMOS
     - sg13_lv_nmos, sg13_lv_pmos
     - 1.48 um, 2.24 um
     - 2, 2
   * - Base and unit legs, pull-down (five)
     - sg13_lv_nmos
     - 2.0 um each
     - 3
   * - Base and unit legs, pull-up (five)
     - sg13_lv_pmos
     - 3.0 um each
     - 3
   * - Leg switches, clamps, local inverters
     - both
     - 0.3 um each
     - 1
   * - Hold pMOS on Y (gate VDD in the stage, EN in the start stage)
     - sg13_lv_pmos
     - 0.3 um
     - 1

Every gate length is 0.13 um. The core is twice sg13g2_inv_1. These are the values of
``sprit/library.py``, with three leg fingers.

Runs
----

The figures below come from these runs, all on 2026-12-20 on this machine:

- the stage bench, ``signoff sim build/h4/sprit_proposed.toml stage bias --schematic --out
  build/h4/sim_stage_proposed -j 2``, on the schematics in ``build/h4/cells`` (the committed cells
  with the proposed bias sizes and the stage change of "Start stage match")
- the same bench on the committed schematics, ``signoff sim build/h4/sprit.toml stage bias
  --schematic --out build/h4/sim_stage -j 2``
- the ring runs in ``build/h4`` (``ring.py`` and ``tune.py``): a seven-stage ring of one
  sprit_dco_start and six sprit_dco_stage with sprit_dco_bias in the loop, 3 fF on every ring node
  and 35 fF on each bias line (5 fF a stage), one transient for each code with a 5 ps maximum time
  step, about three minutes a corner. These runs have the stage change and no decoupling. The
  settled periods of the tune runs, which have the decoupling, agree with them within 0.05%. A run
  with a 2 ps maximum time step moved no period by more than 0.06%.

The stage bench (``benches/stage.sp``) drives a line of five cells from a 40 ps ramp. The third cell
is the device under test. Its input edge comes from a stage, and its output drives a stage that
drives another. A second line is the same with a sprit_dco_start (EN = 1) as the device under test.
Both lines and sprit_dco_bias share VBN and VBP, and each bias line carries 35 fF. Every ring node
carries 3 fF of wire. The bench steps the code with ``alterparam`` and prints the rising and falling
delay (50% to 50%) of both devices, their worst mismatch and the bias cell's supply current. A run
with a 2 ps maximum time step moved no delay by more than 0.06 ps from the 5 ps run.

Hand estimate
-------------

*Stage delay.* The output must move half the swing, which takes t = C V / 2 / I ("CMOS Digital
Cells", slide "Design parameters of CMOS inverter", and "CMOS Circuit Fundamentals", section
"Delay, Resistance, and Logical Effort", for the 50% delay). C is the load on Y and I the current
of the conducting side.

- C = 3 fF of wire, 6.72 fF for the next stage's input and 2.45 fF for the drains on Y (the core
  devices and the hold pMOS), 12.2 fF at typ and 11.9 fF at slow. The input and drain figures are
  charge over a full swing from short runs in ``build/h4`` (``nodecap.py``, ``drains.py``).
- I is the probe current of the bias bench at the same code, the pull-down current for a falling
  output and the pull-up current for a rising one ("sprit_dco_bias sizing", section "Currents").

*Ring frequency.* Each of the seven stages switches once per half period, which gives
f = 1 / (2 N t) with N = 7 and t the mean of the rising and falling delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - I pull-down / pull-up
     - Fall, hand
     - Fall, bench
     - Rise, hand
     - Rise, bench
     - f, hand
     - f, from bench delays
     - f, ring run
   * - typ_1p20V_25C
     - 0
     - 42.4 / 42.1 uA
     - 172 ps
     - 156.1 ps
     - 173 ps
     - 151.5 ps
     - 0.41 GHz
     - 0.464 GHz
     - 0.460 GHz
   * - typ_1p20V_25C
     - 1
     - 79.5 / 79.0 uA
     - 92 ps
     - 89.4 ps
     - 92 ps
     - 86.6 ps
     - 0.78 GHz
     - 0.812 GHz
     - 0.810 GHz
   * - typ_1p20V_25C
     - 2
     - 116.2 / 115.4 uA
     - 63 ps
     - 67.3 ps
     - 63 ps
     - 66.0 ps
     - 1.13 GHz
     - 1.071 GHz
     - 1.069 GHz
   * - typ_1p20V_25C
     - 3
     - 152.5 / 151.1 uA
     - 48 ps
     - 56.5 ps
     - 48 ps
     - 55.7 ps
     - 1.49 GHz
     - 1.273 GHz
     - 1.270 GHz
   * - typ_1p20V_25C
     - 4
     - 188.4 / 186.0 uA
     - 39 ps
     - 50.1 ps
     - 39 ps
     - 49.5 ps
     - 1.83 GHz
     - 1.433 GHz
     - 1.430 GHz
   * - slow_1p08V_125C
     - 0
     - 30.6 / 29.9 uA
     - 210 ps
     - 208.1 ps
     - 214 ps
     - 200.8 ps
     - 0.34 GHz
     - 0.349 GHz
     - 0.347 GHz
   * - slow_1p08V_125C
     - 4
     - 130.3 / 124.8 uA
     - 49 ps
     - 73.7 ps
     - 51 ps
     - 72.8 ps
     - 1.42 GHz
     - 0.976 GHz
     - 0.973 GHz

The frequency from the bench's delays lands within 0.3% of the ring run at every code and corner, so
the bench's line is a fair stand-in for the ring. The hand delay is within 14% of the bench up to
code 1 and 21% (typ) to 34% (slow) short at code 4. At low codes the legs set the current, the core
needs little overdrive, and the output starts to move when the input has crossed little more than
V_T, which offsets the part of the load that the estimate leaves out. At code 4 the core limits the
current, and the core's source node, which holds the drains of five legs, follows the output through
the conducting core. A charge run with every leg off puts that node at 6.2 fF (pull-down side) and
9.5 fF (pull-up side) more on Y. Counted in full it makes the code-4 estimate 17% (fall) to 41%
(rise) long at typ. The node's partial swing explains the gap.

Limits
------

The locked rows hold on the routed ring after extraction. The ring run with the bias sizes of
"sprit_dco_bias sizing" gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - f code 0 .. 4
     - Smallest step
     - f4 / f0
     - f code 4 against its limit
   * - typ_1p20V_25C
     - 0.460, 0.810, 1.069, 1.270, 1.430 GHz
     - 12.6% (3 to 4)
     - 3.11
     - 1.43 GHz against 1.3 GHz
   * - slow_1p08V_125C
     - 0.347, 0.579, 0.746, 0.873, 0.973 GHz
     - 11.5% (3 to 4)
     - 2.80
     - 0.97 GHz against 0.8 GHz

The steps and the range hold with a wide margin. The margin on f(code 4) is 10% at typ and 22% at
slow, less than the 1.6 GHz and 1.0 GHz aimed at for 3 fF a node. Raising VBN raises f(code 4). In
earlier ring runs, before the stage change and with four leg fingers, VBN = 0.68 V gave 1.62 GHz at
typ against 1.41 GHz at 0.64 V. The replica's pull-up current then falls away from the probe's at
slow (``bias_balance`` 10.5%, "sprit_dco_bias sizing", section "Balance"). VBN therefore stays near
0.63 V. A larger core, or a VBP regulated by an amplifier, would buy more. Neither was simulated.

Start stage match
-----------------

On the committed schematics the start stage's falling delay is short of the stage's at code 0, by
12.7% at typ (128.8 against 147.5 ps) and 9.6% at slow, against the 5% limit of ``start_match``.
The falling mismatch shrinks as more legs share the current (4.3%, 2.0%, 1.1% and 0.7% at codes 1
to 4 at typ), and the rising delays match within 0.1% at every code. The base pull-down leg is the
only leg whose gate is wired differently. In the stage its gate is on VBN itself, held by the line.
In the start stage it is behind EN's transmission gate. That gate node is small, and the leg's own
drain lifts it through the gate-to-drain overlap capacitance while the output falls ("CMOS Circuit
Fundamentals", section "Transistor Sizing, Fan-Out, and Parasitics"). The leg then conducts more
than its DC share.

The proposed change gives the stage the start stage's network: the base pull-down leg's gate (net
gnb) behind a transmission gate that is always on (nMOS gate to VDD, pMOS gate to VSS) and a clamp
nMOS to VSS that is always off, three 0.3 um devices, as ``MNGNB``, ``MPGNB`` and ``MNCNB`` in the
start stage with EN = 1. With it the two cells match by construction. The bench gives a mismatch of
0.011% at both corners. The stage also gets faster at low codes, which the figures above include.
In two runs of the bench at typ with res_length 26 um and no decoupling (``try_bench.py`` in
``build/h4``), the stage's code-0 fall went from 175.3 ps to 152.5 ps with the change, and its
code-4 fall from 50.4 ps to 49.9 ps. The change is made in the CDL generator
(``sprit/schematic/starved.py``, the stage branch of ``delay_stage``) and in the stage PCell.

After extraction
----------------

The drawn cells (30.72 um and 40.80 um wide) were extracted by ``signoff extract`` with resistance
and simulated in the stage bench: ``signoff sim signoff/sprit.toml stage`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - stage rise / fall at code 0
     - 145.7 / 156.1 ps
     - 198.8 / 211.9 ps
   * - stage rise / fall at code 4
     - 50.9 / 51.7 ps
     - 75.1 / 76.5 ps
   * - start stage rise / fall at code 4
     - 51.1 / 51.9 ps
     - 75.4 / 76.7 ps
   * - ``start_mismatch_pct`` (worst code)
     - 0.39 %
     - 0.44 %
   * - ring frequency at code 4 from these delays, 1 / (2 N t_stage)
     - 1.39 GHz
     - 0.94 GHz

In the routed block the ring runs far slower than these delays give. The dco deck, split into one
run a code (``benches/dco.sp`` with one tran each, six ``signoff sim`` runs of the extracted block
on 2026-12-20), gave 0.575 GHz at code 4 at typ and 0.392 GHz at slow, against 1.3 and 0.8 GHz. The
ring nodes of the routed block carry 8 fF to 26 fF of wire each, where the stage bench has 3 fF,
and a starved stage's delay grows with its load. Those runs were sized for pre-layout frequencies
and held only two to four whole periods a code, so the frequencies come from the periods after the
first, not from the script's fixed count. The second calculation of the ring frequency
(``python -m sprit.dco_second``, tolerance 35%) therefore fails by a factor of 2.4.
