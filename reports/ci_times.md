# CI times

The last measured runs of `.ci/run`, each on a fresh clone of commit d967a49 next to the
project's folder (so signoff's lock check ran), with an empty HOME, no PYENV_ROOT and the
machine's `PDK=sky130A`: `env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK=sky130A HOME= .ci/run`, on
2026-12-19. The 8-core run used all 8 cores of this machine (ending 22:10 UTC); the 2-core run was the
same command under `taskset -c 0,1` (ending 22:13 UTC). Both ended with `SIGNOFF OPEN` (only
pending rows open: liberty, arcs, routed and the goals of the cells not drawn yet) and exit 0.
Library cells: an_inv_x1, an_nand2_x1, an_aoi21_x1, an_buf_x4, an_tap.

## Stages (wall seconds)

| stage | 8 cores | 2 cores | 2-core budget |
|---|---|---|---|
| install (apt, tools) | 0 | 0 | 180, with the venv |
| venv (Python 3.12, pip from PyPI) | 46 | 37 | |
| build (make: GDS, LEF) | 1 | 2 | 1200, with characterisation |
| test (make test) | 109 | 155 | |
| - pytest (428 tests) | 64.7 | 68.3 | 240 |
| - signoff run signoff/anvek.toml | 44.6 | 86.7 | 900 |
| routed block (not built yet) | | | 480 |
| whole run (`time`) | 156 | 194 | 3000 |

The budgets are the plan's 2-core proposal for each stage, the whole run at most 50 minutes;
the block and characterisation do not exist yet, so their budgets are not used.

## signoff checks (from build/signoff/anvek/report.json)

| check | 8 cores s | 2 cores s | status |
|---|---|---|---|
| faults (4 entries) | 27.2 | 38.0 | pass |
| abutment | 15.9 | 34.2 | pass |
| logic | 15.1 | 47.4 | pass |
| drc | 14.7 | 29.5 | pass |
| lvs | 1.6 | 3.3 | pass |
| pex | 1.6 | 3.3 | pass |
| lef | 0.3 | 0.3 | pass |
| original | 0.3 | 0.2 | pass |
| rebuilt | 0.3 | 0.2 | pass |
| lock | 0.2 | 0.1 | pass |
| routed, liberty, arcs, goals | 0 | 0 | open (pending rows) |
| spec | 0 | 0 | N/A |

Checks run side by side, so their seconds add up to more than the signoff stage.

## Faults (first to last file of each fault's folder)

| fault | build | 8 cores s | 2 cores s | caught by |
|---|---|---|---|---|
| thin_gate | `make build/gds/an_inv_x1.gds` | 3.6 | 3.9 | lvs:an_inv_x1 (sg13_lv_nmos in place of sg13_hv_nmos) |
| ring_contacts | `make build/gds/an_inv_x1.gds` | 3.9 | 4.1 | lvs:an_inv_x1 (port VDD lacks a sg13_hv_pmos body) |
| aoi21_swap_layout | `make build/gds/an_aoi21_x1.gds` | 3.9 | 3.6 | lvs:an_aoi21_x1 (devices wired differently) |
| aoi21_swap_verilog | none (the patch edits the Verilog) | 24.2 | 31.9 | logic:an_aoi21_x1 (27 of 96 steps differ at typ_3p3V_25C) |

The Verilog fault reruns logic for every cell at five corners in its copy, so it is the slowest.
