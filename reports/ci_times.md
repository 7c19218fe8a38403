# CI times

The last measured runs of `.ci/run`, each on a fresh clone of commit 027077d next to the
project's folder (so signoff's lock check ran), with an empty HOME, no PYENV_ROOT and the
machine's `PDK=sky130A`: `env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" FLOW_HOME="$FLOW_HOME"
PDK=sky130A HOME= .ci/run`, on 2026-12-20. The 8-core run used all 8 cores of this machine
(ending 04:25 UTC); the 2-core run was the same command under `taskset -c 0,1` (ending 04:40
UTC). Both ended with `SIGNOFF OPEN` (only pending rows open: the goals and margin rows of the
cells not drawn yet) and exit 0. Library cells: an_inv_x1, an_nand2_x1, an_aoi21_x1, an_buf_x4,
an_tap, an_fill4, an_fill1; the four with logic characterised, and their transfer curves swept,
at the five locked corners; the routed comparator.

## Stages (wall seconds)

| stage | 8 cores | 2 cores | 2-core budget |
|---|---|---|---|
| install (apt, tools) | 0 | 0 | 180, with the venv |
| venv (Python 3.12, pip from PyPI) | 92 | 83 | |
| build (make: GDS, LEF, extraction, characterisation, Liberty, Verilog, block, transfer curves, datasheet) | 241 | 489 | 1200 |
| - characterisation (`char/characterise.py`, JOBS = cores) | 132.5 | 375.7 | |
| - transfer curves at 3.3 V (`char/transfer.py`) | 18.0 | 37.3 | |
| - transfer curves at 3.6 V | 19.3 | 38.2 | |
| - delay against load (`char/load_sweep.py`) | 19.7 | 60.9 | |
| - datasheet (`char/datasheet.py`) | 11.2 | 8.0 | |
| - block flow (OpenROAD-flow-scripts, `make block`) | 94.7 | 94.8 | 480 |
| test (make test) | 274 | 293 | |
| - pytest (781 tests and 1 listed miss) | 142.5 | 126.1 | 240 |
| - signoff run signoff/anvek.toml | 131.5 | 167.5 | 900 |
| whole run (`time`) | 607 | 865 | 3000 |

The budgets are the plan's 2-core proposal for each stage (*Anvek: architecture*, section 14),
the whole run at most 50 minutes; the block flow's 480 s is its own budget, inside the build
stage here. The same characterisation decks, but for `an_aoi21_x1`, took 72.7 s on 8 cores and
247.9 s on 2 in the runs of 7b6f6c0 and 398eb9c (2026-12-20, 00:11 and 00:21 UTC), and the block
flow 56.0 and 52.8 s: every stage ran slower in these runs, on 8 cores more than on 2, and no
change of the code accounts for it. pytest's ngspice benches run one at a time, so it gains
little from more cores.

## Characterisation

One ngspice process a (cell, arc, corner), 45 for the four cells at five corners, plus one a
(cell, corner) for leakage and 40 runs of the maximum-load search at the two slow corners.
Process seconds, summed from each run folder's deck and output times in an 8-core run of commit
fdf02a7 (the same characterisation):

| cell | arcs | seconds an arc process | all its processes |
|---|---:|---:|---:|
| an_inv_x1 | 1 | 7.3 | 37.8 |
| an_nand2_x1 | 2 | 10.5 | 106.2 |
| an_aoi21_x1 | 5 (B1 in three side states) | 12.7 | 318.5 |
| an_buf_x4 | 1 | 21.8 | 110.1 |
| search (all cells) | | | 41.3 |
| total | | | 614 |

Wall time: 132.5 s on 8 cores and 375.7 s on 2 in the runs above (72.7 and 247.9 s in the runs
of 7b6f6c0 and 398eb9c, 93.8 and 271.8 s in those of fdf02a7). The process seconds were taken
with all 8 cores busy; over 2 cores they would be 307 s.

The transfer curves are one ngspice process a (cell, input, side state, corner), 45 at each
supply, each a DC sweep of 3,301 points; the delay against load is one process a (cell, arc,
corner), 45, each 16 transients.

Projection to the first release's 13 cells at 7 corners (5 locked, 3.0 V slow and 3.6 V fast
added), by arc count and netlist size, not run: 14 arcs (inverters x1, x2, x4 and buffers x4,
x16 one each, NAND2 and NOR2 two each, AOI21 five; the tie, tap and fills none) against 9 now.
Per corner, at the measured seconds an arc process, with x2 and x4 inverters at 8 and 10 s and
`an_buf_x16` at three times `an_buf_x4` (65 s, four times its output devices): 218 process
seconds, 1523 at 7 corners, about 1660 with leakage and the search, about 2.7 times this
characterisation. The build's stages overlap under `make -j`, so on 2 cores they add up to
615 s against the stage's 489 s. Scaled by 2.7 for the characterisation and by 2.2 for the
sweeps (14 arcs at 7 corners against 9 at 5), with the block flow and the datasheet as they are,
they would add up to about 1415 s, and at the same overlap the build stage would take about
1130 s: close to its 1200 s budget at the speeds of these runs (about 850 s at those of
398eb9c). With signoff's arcs, logic and spec grown alike, the whole run would take about
1800 s, inside 3000 s. The next cells are to be added with a 2-core run that measures this.

## signoff checks (from build/signoff/anvek/report.json)

| check | 8 cores s | 2 cores s | status |
|---|---|---|---|
| arcs | 56.1 | 111.8 | pass |
| spec (the four vtc_CELL benches at five corners) | 51.5 | 96.3 | open (pending rows) |
| logic | 45.9 | 91.0 | pass |
| routed | 40.2 | 69.4 | pass |
| abutment | 31.4 | 58.8 | pass |
| faults (5 entries) | 62.4 | 53.6 | pass |
| drc | 66.5 | 30.9 | pass |
| lvs | 5.8 | 8.4 | pass |
| pex | 5.8 | 8.4 | pass |
| liberty | 5.6 | 3.4 | pass |
| rebuilt | 2.4 | 1.7 | pass |
| original | 2.7 | 0.9 | pass |
| lef | 4.3 | 0.7 | pass |
| lock | 0.3 | 0.3 | pass |
| goals | 0 | 0 | open (pending rows) |

Checks run side by side, so their seconds add up to more than the signoff stage.

## Faults (first to last file of each fault's folder)

| fault | build | 8 cores s | 2 cores s | caught by |
|---|---|---|---|---|
| thin_gate | `make build/gds/an_inv_x1.gds` | 10.1 | 7.0 | lvs:an_inv_x1 (sg13_lv_nmos in place of sg13_hv_nmos) |
| ring_contacts | `make build/gds/an_inv_x1.gds` | 10.7 | 6.6 | lvs:an_inv_x1 (port VDD lacks a sg13_hv_pmos body) |
| aoi21_swap_layout | `make build/gds/an_aoi21_x1.gds` | 10.9 | 5.8 | lvs:an_aoi21_x1 (devices wired differently) |
| aoi21_swap_verilog | none (the patch edits the Verilog) | 26.2 | 17.3 | logic:an_aoi21_x1 (8 of 26 steps differ at typ_3p3V_25C) |
| aoi21_fastest_state | none (its command builds the typical Liberty from build/char) | 19.0 | 14.6 | `tests/test_char_figures.py` (a default arc faster than a side state) |

The Verilog fault reruns logic for every cell at five corners in its copy, so it is the slowest.
