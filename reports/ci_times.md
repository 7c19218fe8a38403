# CI times

The last measured runs of `.ci/run`, each on a fresh clone of commit 1dfa27f, with an empty HOME
and the machine's `PDK=sky130A` (`env -i PATH=... PDK_ROOT=/opt/pdk PDK=sky130A HOME= .ci/run`),
on 2026-12-19. The 8-core run used all 8 cores of this machine; the 2-core run was the same
command under `taskset -c 0,1`. Both ended with `SIGNOFF OPEN` (only pending rows open) and exit
0. The clones lay outside the folder that holds the lock, so signoff's lock check was N/A there;
in the working tree it passes (`signoff lock`).

## Stages (wall seconds)

| stage | 8 cores | 2 cores |
|---|---|---|
| install (apt, tools) | 0 | 0 |
| venv (Python 3.12, pip from PyPI) | 50 | 47 |
| build (make: GDS, LEF) | 1 | 1 |
| test (make test) | 39 | 69 |
| - pytest (225 tests) | 19.9 | 21.0 |
| - own tie check | 0.3 | 0.4 |
| - signoff run signoff/anvek.toml | 19.5 | 47.5 |
| whole run | about 90 | about 117 |

## signoff checks (from build/signoff/anvek/report.json)

| check | 8 cores s | 2 cores s | status |
|---|---|---|---|
| drc | 13.6 | 36.9 | pass |
| abutment | 13.2 | 36.2 | pass |
| faults (3 entries) | 4.5 | 8.0 | open (ring_contacts_lvs, a `tool:` row) |
| logic | 3.1 | 37.7 | pass |
| lvs | 0.9 | 1.5 | pass |
| pex | 0.9 | 1.5 | pass |
| lef | 0.2 | 0.3 | pass |
| original | 0.1 | 0.3 | pass |
| rebuilt | 0.1 | 0.0 | pass |
| routed, liberty, arcs | 0 | 0 | open (not built yet) |
| spec, goals, lock | 0 | 0 | N/A |

Checks run side by side, so their seconds add up to more than the signoff stage.

## Faults (patch to last log, from the fault folders' file times)

| fault | build | 8 cores s | 2 cores s | result |
|---|---|---|---|---|
| thin_gate | `make build/gds/an_inv_x1.gds` | 2.4 | 3.5 | caught by lvs (sg13_lv_nmos in place of sg13_hv_nmos) |
| ring_contacts | the same | 0.8 | 0.7 | caught by the own tie check (`make check-ties`) |
| ring_contacts_lvs | the same | 2.4 | 3.6 | not caught: signoff's lvs does not judge a cell's own ties (`tool:` row) |

## Budget

Architecture section 14: the whole run within 60 minutes, target 45 on 8 cores. This stage
uses about 1.5 minutes on 8 cores and 2 on 2 cores; most of it is the venv's install and the
kit's DRC and abutment runs. On 2 cores signoff took 2.4 times as long as on 8.
