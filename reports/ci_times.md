# CI times

The last measured runs of `.ci/run`, each on a fresh clone next to the project's folder (so
signoff's lock check ran), with an empty HOME, no PYENV_ROOT and the machine's `PDK=sky130A`:
`env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" FLOW_HOME="$FLOW_HOME" PDK=sky130A HOME= .ci/run`, on
2026-12-19 and 20. The 8-core run, of commit 7b6f6c0, used all 8 cores of this machine (ending
00:11 UTC); the 2-core run, of commit 398eb9c (which changes only `tests/test_icarus.py`), was the
same command under `taskset -c 0,1` (ending 00:21 UTC). Both ended with `SIGNOFF OPEN` (only
pending rows open: the goals of the cells not drawn yet) and exit 0. Library cells: an_inv_x1,
an_nand2_x1, an_aoi21_x1, an_buf_x4, an_tap, an_fill4, an_fill1; the four with logic
characterised at the five locked corners; the routed comparator.

## Stages (wall seconds)

| stage | 8 cores | 2 cores | 2-core budget |
|---|---|---|---|
| install (apt, tools) | 1 | 0 | 180, with the venv |
| venv (Python 3.12, pip from PyPI) | 32 | 38 | |
| build (make: GDS, LEF, extraction, characterisation, Liberty, Verilog, block) | 132 | 315 | 1200 |
| - characterisation (`char/characterise.py`, JOBS = cores) | 72.7 | 247.9 | |
| - block flow (OpenROAD-flow-scripts, `make block`) | 56.0 | 52.8 | 480 |
| test (make test) | 155 | 209 | |
| - pytest (631 tests and 1 listed miss) | 95.3 | 87.5 | 240 |
| - signoff run signoff/anvek.toml | 59.2 | 121.5 | 900 |
| whole run (`time`) | 319 | 562 | 3000 |

The budgets are the plan's 2-core proposal for each stage (*Anvek: architecture*, section 14),
the whole run at most 50 minutes; the block flow's 480 s is its own budget, inside the build
stage here. pytest's ngspice benches run one at a time, so it gains little from more cores; the
flow of a 53-instance block is bound by its stages' start-up, not by cores.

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

Wall time: 72.7 s on 8 cores and 247.9 s on 2 in the runs above (93.8 and 271.8 s in the runs
of fdf02a7). The process seconds were taken with all 8 cores busy; over 2 cores they would be
307 s.

Projection to the first release's 13 cells at 7 corners (5 locked, 3.0 V slow and 3.6 V fast
added), by arc count and netlist size, not run: 14 arcs (inverters x1, x2, x4 and buffers x4,
x16 one each, NAND2 and NOR2 two each, AOI21 five; the tie, tap and fills none) against 9 now.
Per corner, at the measured seconds an arc process, with x2 and x4 inverters at 8 and 10 s and
`an_buf_x16` at three times `an_buf_x4` (65 s, four times its output devices): 218 process
seconds, 1523 at 7 corners, about 1660 with leakage and the search. That is about 2.7 times
this run: about 670 s (11 minutes) on 2 cores and 4 minutes on 8, inside the build stage's
1200 s with the GDS, LEF, extraction and the block flow (about 70 s on 2 cores). signoff's arcs and logic checks
grow alike: 77.1 and 63.0 s on 2 cores now, about 210 and 170 s then, and routed with the
block, inside the signoff stage's 900 s.

## signoff checks (from build/signoff/anvek/report.json)

| check | 8 cores s | 2 cores s | status |
|---|---|---|---|
| faults (5 entries) | 33.9 | 42.6 | pass |
| arcs | 23.5 | 77.1 | pass |
| logic | 18.9 | 63.0 | pass |
| abutment | 17.7 | 48.8 | pass |
| routed | 17.0 | 56.0 | pass |
| drc | 16.7 | 34.1 | pass |
| liberty | 2.1 | 2.5 | pass |
| lvs | 2.1 | 5.7 | pass |
| pex | 1.8 | 5.7 | pass |
| rebuilt | 1.5 | 1.5 | pass |
| original | 0.9 | 0.1 | pass |
| lef | 0.5 | 0.9 | pass |
| lock | 0.2 | 0.1 | pass |
| goals | 0 | 0 | open (pending rows) |
| spec | 0 | 0 | N/A |

Checks run side by side, so their seconds add up to more than the signoff stage.

## Faults (first to last file of each fault's folder)

| fault | build | 8 cores s | 2 cores s | caught by |
|---|---|---|---|---|
| thin_gate | `make build/gds/an_inv_x1.gds` | 4.7 | 6.7 | lvs:an_inv_x1 (sg13_lv_nmos in place of sg13_hv_nmos) |
| ring_contacts | `make build/gds/an_inv_x1.gds` | 4.6 | 6.5 | lvs:an_inv_x1 (port VDD lacks a sg13_hv_pmos body) |
| aoi21_swap_layout | `make build/gds/an_aoi21_x1.gds` | 4.7 | 5.6 | lvs:an_aoi21_x1 (devices wired differently) |
| aoi21_swap_verilog | none (the patch edits the Verilog) | 16.4 | 18.1 | logic:an_aoi21_x1 (8 of 26 steps differ at typ_3p3V_25C) |
| aoi21_fastest_state | none (its command builds the typical Liberty from build/char) | 11.5 | 10.5 | `tests/test_char_figures.py` (a default arc faster than a side state) |

The Verilog fault reruns logic for every cell at five corners in its copy, so it is the slowest.
