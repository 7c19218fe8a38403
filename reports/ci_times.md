# CI times

The last measured runs of `.ci/run`, each on a fresh clone of commit 7dcefc2 next to the
project's folder (so signoff's lock check ran), with an empty HOME, no PYENV_ROOT and the
machine's `PDK=sky130A`: `env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" FLOW_HOME="$FLOW_HOME"
PDK=sky130A HOME= .ci/run`, on 2026-12-20. The 8-core run used all 8 cores of this machine
(ending 11:10 UTC); the 2-core run was the same command under `taskset -c 0,1` (ending 11:25
UTC). Both ended with `SIGNOFF OPEN` (only pending rows open: the goals and margin rows of the
cells not drawn yet) and exit 0. Library cells: an_inv_x1, an_nand2_x1, an_aoi21_x1, an_buf_x4,
an_tap, an_fill4, an_fill1; the four with logic characterised, and their transfer curves swept,
at the seven locked corners; the routed comparator.

## Stages (wall seconds)

| stage | 8 cores | 2 cores | 2-core budget |
|---|---|---|---|
| install (apt, tools) | 0 | 0 | 180, with the venv |
| venv (Python 3.12, pip from PyPI) | 47 | 49 | |
| build (make: GDS, LEF, extraction, characterisation, Liberty, Verilog, block, transfer curves, datasheet) | 136 | 432 | 1200 |
| - characterisation (`char/characterise.py`, JOBS = cores) | 84.2 | 329.4 | |
| - transfer curves (`char/transfer.py`) | 7.8 | 28.9 | |
| - delay against load (`char/load_sweep.py`) | 25.4 | 87.1 | |
| - datasheet (`char/datasheet.py`) | 5.5 | 5.2 | |
| - block flow (OpenROAD-flow-scripts, `make block`) | 48.7 | 84.2 | 480 |
| test (make test) | 165 | 232 | |
| - pytest (818 tests and 1 listed miss) | 106.9 | 99.4 | 240 |
| - signoff run signoff/anvek.toml | 57.7 | 132.7 | 900 |
| whole run (`time`) | 348 | 713 | 3000 |

The budgets are the plan's 2-core proposal for each stage (*Anvek: architecture*, section 14),
the whole run at most 50 minutes; the block flow's 480 s is its own budget, inside the build
stage here. The 3.6 V transfer curves of the earlier runs are gone: the fast corner now sweeps
at 3.6 V with the others. The previous runs (commit 027077d, five corners) took 607 s on 8 cores
and 865 s on 2, but their characterisation took 132.5 s on 8 cores where the same decks had
taken 72.7 s a run before, so the run-to-run spread is as large as the change between them.
pytest's ngspice benches run one at a time, so it gains little from more cores.

## Characterisation

One ngspice process a (cell, arc, corner), 63 for the four cells at seven corners, plus one a
(cell, corner) for leakage and 60 runs of the maximum-load search at the three ss corners.
Process seconds, summed from each run folder's deck and output times in the 2-core run above:

| cell | arcs | seconds an arc process | all its arc processes |
|---|---:|---:|---:|
| an_inv_x1 | 1 | 4.4 | 30.7 |
| an_nand2_x1 | 2 | 6.5 | 90.3 |
| an_aoi21_x1 | 5 (B1 in three side states) | 9.5 | 331.1 |
| an_buf_x4 | 1 | 16.4 | 114.8 |
| search (all cells) | | | 62.9 |
| leakage (all cells) | | | 4.0 |
| total | | | 634 |

Wall time: 84.2 s on 8 cores and 329.4 s on 2, so the two cores stay busy. An inverter arc took
4.4 s a process here and 7.3 s in the runs of 027077d, with another load axis and five corners;
the spread between runs above is as large, so no cause is given.

The transfer curves are one ngspice process a (cell, input, side state, corner), 63, each a DC
sweep of 3,301 points; the delay against load is one process a (cell, arc, corner), 63, each 26
transients (the seven grid loads and the six middles between them).

Projection to the first release's 13 cells at 7 corners, by arc count and netlist size, not
run: 14 arcs (inverters x1, x2, x4 and buffers x4, x16 one each, NAND2 and NOR2 two each, AOI21
five; the tie, tap and fills none) against 9 now. Per corner, at the 2-core seconds an arc
process above, with the x2 and x4 inverters at 4.8 and 6.0 s (1.1 and 1.37 times the x1, as
their netlists grow) and `an_buf_x16` at three times `an_buf_x4` (49 s, four times its output
devices): 154 process seconds, 1080 at 7 corners, about 1210 with leakage and the search of
eight logic cells, 1.9 times this characterisation. The build's stages overlap under `make -j`,
so on 2 cores they add up to 534 s against the stage's 432 s. Scaled by 1.9 for the
characterisation and the delay against load, by 1.6 for the transfer curves (14 sweeps a
corner against 9), and with the block flow at 100 s and the datasheet at 10 s, they would add
up to about 970 s, and at the same overlap the build stage would take about 790 s of its
1200 s. With signoff's arcs, logic and spec grown by 1.6 (about 210 s), the whole run would
take about 1200 s, inside 3000 s. The next cells are to be added with a 2-core run that
measures this.

## signoff checks (from build/signoff/anvek/report.json)

| check | 8 cores s | 2 cores s | status |
|---|---|---|---|
| arcs | 22.4 | 89.9 | pass |
| spec (the four vtc_CELL benches at seven corners) | 20.0 | 76.6 | open (pending rows) |
| logic | 18.9 | 67.5 | pass |
| abutment | 19.3 | 41.9 | pass |
| faults (5 entries) | 34.5 | 41.5 | pass |
| routed | 8.7 | 31.9 | pass |
| drc | 9.1 | 28.3 | pass |
| lvs | 1.1 | 4.4 | pass |
| pex | 1.1 | 4.4 | pass |
| liberty | 1.1 | 2.4 | pass |
| rebuilt | 1.2 | 1.1 | pass |
| lef | 0.4 | 0.7 | pass |
| original | 0.1 | 0.4 | pass |
| lock | 0.1 | 0.1 | pass |
| goals | 0 | 0 | open (pending rows) |

Checks run side by side, so their seconds add up to more than the signoff stage.

## Faults (first to last file of each fault's folder)

| fault | build | 8 cores s | 2 cores s | caught by |
|---|---|---|---|---|
| thin_gate | `make build/gds/an_inv_x1.gds` | 3.4 | 4.8 | lvs:an_inv_x1 (sg13_lv_nmos in place of sg13_hv_nmos) |
| ring_contacts | `make build/gds/an_inv_x1.gds` | 3.3 | 4.6 | lvs:an_inv_x1 (port VDD lacks a sg13_hv_pmos body) |
| aoi21_swap_layout | `make build/gds/an_aoi21_x1.gds` | 3.3 | 4.4 | lvs:an_aoi21_x1 (devices wired differently) |
| aoi21_swap_verilog | none (the patch edits the Verilog) | 16.2 | 16.4 | logic:an_aoi21_x1 (8 of 26 steps differ at typ_3p3V_25C) |
| aoi21_fastest_state | none (its command builds the typical Liberty from build/char) | 12.3 | 10.7 | `tests/test_char_figures.py` (a default arc faster than a side state) |

The Verilog fault reruns logic for every cell at seven corners in its copy, so it is the slowest.
