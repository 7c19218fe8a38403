# Anvek

Anvek is a Python PCell library of 3.3 V thick-oxide logic for IHP SG13G2, for control logic in
the 3.3 V domain next to `sg13g2_io`, from -40 to 125 C. Cells are drawn by the project's own
KLayout PCells (library `Anvek`) from `sg13_hv_nmos` and `sg13_hv_pmos`, inside `ptap1` and
`ntap1` rings that serve as the row's taps. Each row cell has a GDS (built), a CDL written apart
from the layout, a function source, a Verilog model with `specify` delays and a LEF abstract
with antenna areas; the library has a Liberty file at each of the seven locked corners, and a
4-bit comparator routed with every row cell, beside a 4-bit ALU on the same platform (`block/`).
Each logic cell's transfer curves give its levels and noise margins, which signoff holds at every
corner, and `doc/datasheet.md` tables them with the delay against load. All twelve row cells of
the first release are drawn. The three BiCMOS drivers (`bicmos/`) exist as schematics on the 1.2 V
core supply, with their safe operation, at 50 fF or more on the output, and delay held at every
BiCMOS corner (`doc/bicmos.md`); their layouts follow, and the next release adds level shifters to
the 1.2 V core, sequential cells and more drives (`doc/design_review.rst` and `signoff/pending` say
what is built and what is not).

The row-cell library is signed off. The last `signoff run signoff/anvek.toml`, run by `.ci/run` on
a clean clone of commit 4934ae4 (8 cores, empty HOME, ended 2026-12-20 17:53 UTC, exit 0), passes
all 15 checks of signoff's anvek configuration and ends **SIGNOFF PASS**. In that run drc, lvs,
pex, lef, abutment, rebuilt and the area goals pass for all twelve row cells, and original for the
nine with devices (signoff compares no cell without devices). The logic, liberty and arcs checks
pass at all seven corners (logic judges the nine cells with an output, arcs the eight with an arc;
the tap and fills are in the Liberty by their area). The noise-margin rows of the eight logic cells
and the four hold rows of `an_tie` pass at every corner, routed passes with every row cell in the
comparator, and the five faults are caught. The run's pytest passed 1225 tests, with the two listed
misses. The Icarus check of each routed block reads every vector equal to the RTL (256 of 256 for
the comparator, 512 of 512 for the ALU) but fails, because Icarus 13 applies no SDF COND.

The BiCMOS drivers are not signed off. The same run's `signoff run signoff/bicmos.toml` ends
**SIGNOFF OPEN**: every safe-operation row of the three blocks and every delay, swing and vector
row of `bicmos_full` and `bicmos_nand2` hold at the five BiCMOS corners on the schematics, and the
discharge fault is caught. The totem pole's swing, vector and delay rows fail, which is the
expected result of its missing swing at VDDB, and the blocks' layout checks wait for their layout.
Both stand on `signoff/pending`, with the next release's rows and the two Icarus misses.

`doc/cells.md` gives the cells' sizes, devices and drive, `doc/characterisation.md` how the Liberty
and the transfer curves are made, `doc/datasheet.md` each cell's figures and margins at every
corner, `reports/compare_kit.md` every cell beside the kit's at the typical, slow and fast corners,
`block/README.md` and `reports/block.md` the routed blocks, and `doc/bicmos.md` the BiCMOS drivers.

## Commands

    make          # sets up .venv (Python 3.12) and builds every view under build/
    make test     # pytest, then signoff run signoff/anvek.toml and signoff/bicmos.toml, whole

`make` writes `build/gds/CELL.gds`, `build/cells/CELL/CELL.lef`, `build/lib/anvek_site.lef`,
the extracted netlists `build/extracted/CELL.spice` (`signoff extract`), the characterisation
`build/char/` (`make char`: ngspice, one process a cell, arc and corner, `JOBS` at a time, all
cores by default), the Liberty files `build/lib/anvek_CORNER.lib` and the Verilog
`build/cells/CELL/CELL.v` (`make lib`), each routed design `build/block/NAME/6_final.*`
(`make block DESIGN=NAME` for the design under `block/NAME/`, the comparator by default: the
platform under `build/platform` from the committed views, then OpenROAD-flow-scripts from
`$FLOW_HOME` with synthesis and repair at slow_3p0V_125C, then OpenROAD's antenna check), the
transfer curves and delay against load `build/vtc/` (`make vtc`) and the datasheet
`build/datasheet/` with its plots (`make datasheet`). `make icarus DESIGN=NAME` runs a routed netlist against its
RTL in Icarus, and `make block-report` writes `reports/block.md`. `.ci/run` installs what the project uses, runs both, and
prints a stage table and `signoff/pending`. Inner loop while drawing: `make CELLS=an_inv_x1 gds
lef`, then `make signoff-drawn` (drc, lvs, lef, abutment, original, pex only); while
characterising, `make char CELLS=an_nand2_x1 CORNERS=typ_3p3V_25C`. `make views` copies the
built LEF, Verilog, Liberty and datasheet to `cells/CELL/`, `lib/` and `doc/` for a commit; CI never runs it, so
signoff's rebuilt check compares the committed with the built. `make compare` writes
`reports/compare_kit.md` from the committed Liberty files and the kit's, pairing the typical,
slow and fast corners by role. Benches: `make drive` writes `build/drive/table.md` from the
extracted netlists, with each switching cell's arcs into four `an_inv_x1` and into four of
itself, and each output's weakest drive current at half VDD against `an_inv_x1`'s (an xN cell
must reach N within 15 %). `make hold` runs the outputs of `an_tie` under 1 uA at every corner,
as the `hold_an_tie` bench does. `make inv-vp`, `make buf-size` and `make buf-x16-size` are the
sizing sweeps on schematics, and `make receiver-1p4V` runs `an_inv_x1` as a BiCMOS receiver.
`make bicmos` writes the BiCMOS blocks' comparison with `an_buf_x16` (`build/bicmos/table.md`,
copied to `doc/bicmos_table.md` by `make views`); `make test` runs it before pytest, outside the
build stage. `make bicmos-size` writes their sizing study (`build/bicmos/size.md`), and
`python -m bicmos.soa BLOCK --corner NAME` and `python -m bicmos.path BLOCK --corner NAME` run one
block's benches outside signoff.

## What it needs

- `signoff` (on PATH): the project's sign-off. It judges what the project builds and builds
  nothing. The last line of `signoff run` is the verdict: only **SIGNOFF PASS** is signed off;
  SIGNOFF OPEN means that all that failed is on `signoff/pending`.
- The IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout 0.30, Magic, Netgen and
  ngspice 45 on PATH (signoff runs the kit's decks through them); OpenROAD-flow-scripts under
  `$FLOW_HOME`, with OpenROAD, OpenSTA (`sta`), Yosys and Icarus Verilog on PATH. An unset `PDK_ROOT` is an
  error: `make` stops before any target.
- Python 3.12: `python3.12` on PATH (a pyenv shim does not count), else
  `versions/3.12*/bin/python3.12` under `$PYENV_ROOT`, else under the root of the pyenv found
  on PATH; `PY312=...` names one. `make venv` installs the pinned `requirements.txt`: klayout,
  numpy, jinja2, liberty-parser, pytest, matplotlib.
- ngspice runs export `PDK=ihp-sg13g2` and copy the kit's `.spiceinit` into each run folder,
  with one simulation thread set (`char/ngspice.py`); the machine's `PDK` is `sky130A`.

The layer map is the project's own (`anvek/layers.py`, tested against the kit's `sg13g2.lyp`):
`ihp-gdsfactory` 2.0.1 installed with `--no-deps` on Python 3.12 does not import, because it
needs `gdsfactory` (Anvek: architecture, section 15), so it is not installed.

## In KLayout

Run `klayout/anvek.lym` as an autorun macro (or set `ANVEK_ROOT` to this folder) and the library
`Anvek` appears with `sg13_hv_nmos`, `sg13_hv_pmos`, `ptap1_ring`, `ntap1_ring` (parameters as
strings, such as `w = "1.8u"`, `ng = "2"`) and every row cell.

## Layout of the repository

`anvek/` the PCells (layers, units, rules, template, primitives; `anvek/generators/` draws the
row cells); `klayout/` the GDS builders, the LEF writer, the autorun macro; `cells/CELL/` one
folder a cell: CDL, function source (`CELL.toml`), and the committed Verilog and LEF (generated
by `char/verilog.py` and `klayout/write_lef.py`); `lib/` the committed Liberty files and site LEF
(generated by `char/liberty.py` and `klayout/write_lef.py`); `char/` characterisation, Liberty,
Verilog, the comparison with the kit and the benches; `block/` the routed designs (`block/NAME/`), their
platform and their checks; `bicmos/` the BiCMOS study; `signoff/` the sign-off configuration, the
locked limits and the pending list; `tests/` pytest, own inputs in `tests/cases/`, fault patches
in `tests/faults/`; `doc/` the template, the cells, the characterisation, the BiCMOS rules, the
review table (`doc/design_review.rst`); `reports/` CI times, the comparison with the kit, the
routed block and study reports.
