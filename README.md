# Sprit

Sprit is a kit of high-speed timing cells for IHP SG13G2: a current-starved DCO stage with a
4-bit thermometer tune, its start stage and replica bias, a tri-state PFD, a matched TDC delay
element, a fast sampling flip-flop, a line-end load and tapered clock drivers. Every cell sits in
the kit's 3.78 um row, abuts sg13g2_stdcell and is placed and routed by OpenROAD like a kit cell.
Layouts are drawn by our own PCells on `klayout.db`; schematics, LEF and the demonstrator block
live beside them. The cells of this release and their state are listed in `doc/cells.rst`.

## Commands

Two commands do all set-up on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | creates the virtual environment `.venv`, draws every cell (`build/gds`, `build/views/lef`), characterises sprit_tdc_delay and sprit_clkdrv_8 (`build/views/lib`, `build/views/verilog`; the DCO cells are not characterised yet) and places and routes the demonstrator (`build/demo`) |
| `make check` | everything `make` does, then `signoff run signoff/sprit.toml` whole, then pytest, then fails if the build left any file that git sees |

`klayout -e -rm sprit/klayout_macro.py` opens KLayout with the PCell library "Sprit"
(DelayElement, TaperedDriver, DelayStage, ReplicaBias) loaded. `make lib` runs the characteriser, `python -m sprit.characterise`:
`signoff extract` of every cell with resistance and capacitance, then ngspice at the two locked corners,
then Liberty and Verilog under `build/views` (method in `doc/characterisation.rst`). `make views` copies
the rebuilt LEF, Liberty and Verilog over `views/` after a green run; commit them with the change
that moved them. The flow reads the committed typical Liberty. `.ci/run` installs what is missing and runs `make check`. `python -m sprit.cdlcheck` compares
every device of each CDL with the stage sizes of its PCell (fingers, total width, length), and each CDL
that `python -m sprit.schematic` writes (the DCO cells) with the generator's output; pytest runs it.
`make demo-benches` runs the dco and tune benches on the extracted routed block (`signoff/demo.toml`);
they take about an hour a corner each, so they are not part of `make check`.

## Tools

The project needs the machine's tools on PATH: `signoff`, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, KLayout, Magic, Netgen, ngspice and Yosys, and the ihp-sg13g2 kit under `$PDK_ROOT`.
Python packages (klayout, numpy, liberty-parser, pytest) are installed into `.venv` by the Makefile.

`signoff` is the project's sign-off: it judges DRC, abutment, LVS, extraction, LEF, originality,
the routed block, the models (logic, Liberty, arcs), the rebuilt views, the faults and the
specification rows. Only its last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`, which also
lists every cell, fault and row of the release not built yet.

## Results

Areas are signoff's `CELL.area_um2` figures from `make check`.

| cell | area (um2) | kit cell of the same function | its area (um2) |
|---|---|---|---|
| sprit_tdc_delay | 9.07 | sg13g2_inv_1 | 5.44 |
| sprit_clkdrv_8 | 25.40 | sg13g2_buf_8 | 23.59 |
| sprit_dco_stage | 116.12 | none | |
| sprit_dco_start | 154.22 | none | |
| sprit_dco_bias | 723.95 | none | |

| characterisation (`make lib`) | figure |
|---|---|
| both cells at both corners on 2 cores, extraction included | 67 s (`taskset -c 0,1 python -m sprit.characterise`, 2026-12-20) |
| transient runs | 392, in 8 tables of 49 |
| time a run | 0.15 s (sprit_tdc_delay) to 0.5 s (sprit_clkdrv_8) |
| all ten cells, about 4,000 runs, on 2 cores (projected) | 11 to 17 minutes, against a budget of 18 |

| bench | figure | typ_1p20V_25C | slow_1p08V_125C | limit |
|---|---|---|---|---|
| delay | mismatch_pct | 0.02 % | 0.85 % | at most 5 % |
| drv8 | rise_ratio | 0.969 | 0.965 | at most 1.05 |
| drv8 | fall_ratio | 1.019 | 1.011 | at most 1.05 |
| drv8 | cin_ratio | 0.922 | 0.921 | at most 1.0 |
| drv8 | skew_pct | 0.59 % | 0.21 % | at most 2 % |
| stage | start_mismatch_pct | 0.39 % | 0.44 % | at most 5 % |
| bias | balance_pct | 1.12 % | 3.57 % | at most 5 % |
| bias | step1_pct to step4_pct | 81.7 % to 87.7 % | 76.9 % to 84.4 % | at least 50 % |

The DCO in the routed block, from the dco deck split into one run a code (six `signoff sim` runs of
the extracted block, 2026-12-20, not part of `make check`):

| figure | typ_1p20V_25C | slow_1p08V_125C | limit |
|---|---|---|---|
| f at codes 0 to 4 | 0.168, 0.301, 0.413, 0.502, 0.575 GHz | 0.127, 0.218, 0.290, 0.346, 0.392 GHz | |
| steps 1 to 4 | 79.2, 36.9, 21.5, 14.7 % | 71.3, 33.3, 19.4, 13.3 % | at least 1 % |
| range | 3.42 | 3.09 | at least 2.0 |
| f at code 4 | 0.575 GHz | 0.392 GHz | at least 1.3 (typ), 0.8 (slow); not met |
| reference ring (sg13g2_nand2_1 and six sg13g2_inv_1) | 2.25 GHz | 1.40 GHz | |

The ring nodes of the routed block carry 8 fF to 26 fF of wire each, where the stage bench assumes
3 fF, which is why the ring reaches less than half the frequency that the stage delays give.

Bench figures are from `signoff sim signoff/sprit.toml delay drv8 stage bias` on 2026-12-20, the same as in
`make check`. The drv8 bench extracts sg13g2_buf_8 without resistance, since `parasitics` reaches
only the library's own cells, so its ratios lean against sprit_clkdrv_8 by about 1.2%; with buf_8
in RC too the ratios are 0.957 and 1.005 at typ ("sprit_clkdrv_8 sizing", section "After
extraction"). The stretch row drv8_fall_stretch (at most 1.0) is missed.
