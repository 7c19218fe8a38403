# CI times

## Runs with the BiCMOS study

The last measured runs of `.ci/run`, each on a fresh clone next to the project's folder, with an
empty HOME, no PYENV_ROOT and the machine's `PDK=sky130A` (`env -i PATH="$PATH"
PDK_ROOT="$PDK_ROOT" FLOW_HOME="$FLOW_HOME" PDK=sky130A HOME= .ci/run`), on 2026-12-20. The 2-core
run was of commit 9d77059 under `taskset -c 0,1` (ending 17:42 UTC), the 8-core run of 4934ae4,
which differs from it in `doc/bicmos.md` alone (ending 17:53 UTC). Both ended with exit 0,
`SIGNOFF PASS anvek: 15 passed` and `SIGNOFF OPEN bicmos` (the layout items and the totem pole's
rows, all on `signoff/pending`); pytest had 1225 passed and the 2 listed misses.

| stage | 8 cores | 2 cores | 2-core budget |
|---|---|---|---|
| install (apt, tools) | 0 | 0 | 180, with the venv |
| venv (Python 3.12, pip from PyPI) | 39 | 46 | |
| build (make) | 290 | 900 | 1200 |
| - characterisation | 242.5 | 677.8 | |
| - transfer curves | 12.9 | 35.7 | |
| - delay against load | 37.0 | 131.7 | |
| - datasheet | 6.5 | 8.6 | |
| - block flow, comparator | 144.4 | 63.5 | 480 for both |
| - block flow, alu4 | 146.6 | 54.5 | |
| test (make test) | 315 | 760 | |
| - BiCMOS table (`make bicmos`) | 60.3 | 261.8 | from the whole run's headroom |
| - pytest | 127.6 | 151.7 | 240 |
| - signoff run signoff/anvek.toml | 79.6 | 205.8 | 900 |
| - signoff run signoff/bicmos.toml | 48.1 | 140.6 | from the whole run's headroom |
| whole run (`time`) | 644 | 1706 | 3000 |

The BiCMOS benches (the table and `signoff run signoff/bicmos.toml`) take 402 s on 2 cores and run
in the test stage, so the build stage keeps its 300 s of margin. In the BiCMOS signoff run the
spec check takes 130 s on 2 cores (the SOA and path benches of three blocks at five corners) and
the fault `bicmos_discharge` 9 s. The table is 286 ngspice runs (two corners, four loads, four
drivers, with the rate searches).

The sections below are from the runs of commit 42e0253, before the BiCMOS study.

## Runs of 42e0253

The runs of `.ci/run`, each on a fresh clone of commit 42e0253 next to the
project's folder (so signoff's lock check ran), with an empty HOME, no PYENV_ROOT and the
machine's `PDK=sky130A`: `env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" FLOW_HOME="$FLOW_HOME"
PDK=sky130A HOME= .ci/run`, on 2026-12-20. The 8-core run used all 8 cores of this machine
(ending 13:18 UTC); the 2-core run was the same command under `taskset -c 0,1` (ending 13:41
UTC). Both ended with `SIGNOFF PASS anvek: 15 passed` and exit 0; pytest had 980 passed and the
2 listed misses. Library cells: an_inv_x1, an_inv_x2, an_inv_x4, an_nand2_x1, an_nor2_x1,
an_aoi21_x1, an_buf_x4, an_buf_x16, an_tie, an_tap, an_fill4, an_fill1; the eight with inputs
characterised, and their transfer curves and delay against load swept, at the seven locked
corners, the tie's leakage at each; the routed comparator and alu4.

### Stages (wall seconds)

| stage | 8 cores | 2 cores | 2-core budget |
|---|---|---|---|
| install (apt, tools) | 0 | 1 | 180, with the venv |
| venv (Python 3.12, pip from PyPI) | 48 | 45 | |
| build (make: GDS, LEF, extraction, characterisation, Liberty, Verilog, blocks, transfer curves, datasheet) | 312 | 890 | 1200 |
| - characterisation (`char/characterise.py`, JOBS = cores) | 257.4 | 685.7 | |
| - transfer curves (`char/transfer.py`) | 13.6 | 36.3 | |
| - delay against load (`char/load_sweep.py`) | 42.5 | 112.4 | |
| - datasheet (`char/datasheet.py`) | 8.6 | 7.9 | |
| - block flow, comparator | 146.3 | 66.6 | 480 for both |
| - block flow, alu4 | 150.6 | 63.7 | |
| test (make test) | 221 | 332 | |
| - pytest (980 tests and 2 listed misses) | 141.0 | 142.1 | 240 |
| - signoff run signoff/anvek.toml | 79.7 | 190.2 | 900 |
| whole run (`time`) | 581 | 1268 | 3000 |

The budgets are the plan's 2-core proposal for each stage (*Anvek: architecture*, section 14),
the whole run at most 50 minutes. The block flows take the platform from the committed views,
so under `make -j` they run beside the characterisation. On 8 cores each flow asks for all 8
cores while the characterisation holds them, which is why each took twice as long there as on
2 cores. The runs before this one (commit 7dcefc2, seven cells) took 348 s on 8 cores and 713 s
on 2.

### Characterisation

One ngspice process a (cell, arc, corner), 98 for the eight cells at seven corners, plus one a
(cell, corner) for leakage (the tie's included) and the maximum-load search at the three ss
corners. Process seconds, summed from each run folder's deck and output times in the 2-core run
above:

| cell | arcs | seconds an arc process | all its arc processes | search |
|---|---:|---:|---:|---:|
| an_inv_x1 | 1 | 4.4 | 31.0 | 4.9 |
| an_inv_x2 | 1 | 9.8 | 68.6 | 6.5 |
| an_inv_x4 | 1 | 14.9 | 104.5 | 9.1 |
| an_nand2_x1 | 2 | 6.6 | 93.0 | 9.0 |
| an_nor2_x1 | 2 | 6.4 | 90.1 | 10.1 |
| an_aoi21_x1 | 5 (B1 in three side states) | 10.3 | 361.6 | 20.4 |
| an_buf_x4 | 1 | 17.3 | 121.4 | 6.4 |
| an_buf_x16 | 1 | 51.2 | 358.4 | 22.5 |
| leakage (all cells) | | | 9.6 | |
| total | | | 1238 | 89 |

Wall time: 257.4 s on 8 cores and 685.7 s on 2, so the two cores stay busy (1327 process
seconds). The x16 buffer's one arc costs as much as the AOI21's five: its extracted netlist has
34 transistors against the x4's 10. The projection that this report made before these cells
were drawn was about 1210 process seconds and a build stage of about 790 s on 2 cores. The x16 arc came out at
51 s against the 49 s assumed, and the x2 and x4 inverters at 9.8 and 14.9 s against 4.8 and
6.0 s, because their larger maximum capacitance stretches the transients' loads. The build stage
took 890 s, and no grid or search was made cheaper.

The transfer curves are one ngspice process a (cell, input, side state, corner), 91, each a DC
sweep of 3,301 points; the delay against load is one process a (cell, arc, corner), 98, each 26
transients (the seven grid loads and the six middles between them).

### signoff checks (from build/signoff/anvek/report.json)

| check | 8 cores s | 2 cores s | status |
|---|---|---|---|
| arcs | 37.4 | 144.6 | pass |
| spec (the eight vtc_CELL benches and hold_an_tie at seven corners) | 31.8 | 119.8 | pass |
| logic | 29.1 | 104.5 | pass |
| abutment | 28.5 | 49.1 | pass |
| faults (5 entries) | 41.1 | 44.3 | pass |
| routed | 10.5 | 47.1 | pass |
| drc | 9.6 | 37.1 | pass |
| lvs | 1.9 | 7.8 | pass |
| pex | 1.9 | 7.8 | pass |
| liberty | 2.1 | 3.7 | pass |
| rebuilt | 2.0 | 2.1 | pass |
| lef | 0.9 | 0.8 | pass |
| original | 0.8 | 0.8 | pass |
| lock | 0.1 | 0.1 | pass |
| goals | 0 | 0 | pass |

Checks run side by side, so their seconds add up to more than the signoff stage.

### Faults (first to last file of each fault's folder)

| fault | build | 8 cores s | 2 cores s | caught by |
|---|---|---|---|---|
| thin_gate | `make build/gds/an_inv_x1.gds` | 4.3 | 6.0 | lvs:an_inv_x1 (sg13_lv_nmos in place of sg13_hv_nmos) |
| ring_contacts | `make build/gds/an_inv_x1.gds` | 4.4 | 5.9 | lvs:an_inv_x1 (port VDD lacks a sg13_hv_pmos body) |
| aoi21_swap_layout | `make build/gds/an_aoi21_x1.gds` | 4.3 | 6.2 | lvs:an_aoi21_x1 (devices wired differently) |
| aoi21_swap_verilog | none (the patch edits the Verilog) | 30.6 | 31.6 | logic:an_aoi21_x1 (8 of 26 steps differ at typ_3p3V_25C) |
| aoi21_fastest_state | none (its command builds the typical Liberty from build/char) | 11.0 | 8.7 | `tests/test_char_figures.py` (a default arc faster than a side state) |

The Verilog fault reruns logic for every cell at seven corners in its copy, so it is the slowest.
