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
| `make` | creates the virtual environment `.venv`, draws every cell (`build/gds`, `build/views/lef`) and places and routes the demonstrator (`build/demo`) |
| `make check` | everything `make` does, then `signoff run signoff/sprit.toml` whole, then pytest, then fails if the build left any file that git sees |

`klayout -e -rm sprit/klayout_macro.py` opens KLayout with the PCell library "Sprit"
(DelayElement, TaperedDriver) loaded. `make views` copies the rebuilt views over `views/` after a green run; commit them with the change
that moved them. `.ci/run` installs what is missing and runs `make check`. `python -m sprit.cdlcheck` compares
every device of each CDL with the stage sizes of its PCell (fingers, total width, length); pytest runs it.

## Tools

The project needs the machine's tools on PATH: `signoff`, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, KLayout, Magic, Netgen, ngspice and Yosys, and the ihp-sg13g2 kit under `$PDK_ROOT`.
Python packages (klayout, numpy, pytest) are installed into `.venv` by the Makefile.

`signoff` is the project's sign-off: it judges DRC, abutment, LVS, extraction, LEF, originality,
the routed block, the models and the specification rows. Only its last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending`, which also
lists every cell, fault and row of the release not built yet.

## Results

Areas are signoff's `CELL.area_um2` figures from `make check`.

| cell | area (um2) | kit cell of the same function | its area (um2) |
|---|---|---|---|
| sprit_tdc_delay | 9.07 | sg13g2_inv_1 | 5.44 |
| sprit_clkdrv_8 | 25.40 | sg13g2_buf_8 | 23.59 |
