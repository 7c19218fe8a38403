# Review table

One row for each finding of the plan's design review (design-review R1-R12), naming the test or
run that answers it, or the later stage (architecture section 16) where it will be answered.
Figures name their run. "Run" means the command was run on this machine on the date given.

| id | finding | answered by | state |
|---|---|---|---|
| R1 | committed views compared with themselves | Views are built under `build/` only; `make views` copies `build/lef` to `lef/`; `signoff/anvek.toml` reads `lef/` and its `[[rebuilt]]` compares `lef/*.lef` with `build/lef/*.lef` (rebuilt passed in the signoff run of 2026-12-19). Function models (`cells/CELL/CELL.v`) are apart from the timing models, which do not exist yet. | answered for LEF; Liberty and timing Verilog at stage 3 |
| R2 | ngspice could not load the MOS models in CI | The Makefile exports `PDK=ihp-sg13g2`; `char/ngspice.py` gives each run folder a copy of the kit's `.spiceinit`; `tests/test_ngspice_setup.py` runs one `sg13_hv_nmos` operating point with `PDK=sky130A` and an empty HOME, and shows that a run without the kit's models raises. | answered |
| R3 | ring Cont and Metal1 crossed the cells' sides | `anvek/cells/frame.py` draws only Activ, pSD, NWell and ThickGateOx across a side; ring contacts lie under the rails at each site's middle; `tests/test_template.py` checks what crosses and the 0.09 um keep-out; signoff's lef check passed for both cells. | answered |
| R4 | pin crossings half a track off Metal2 | Pins cover x = 0.48 k with Metal1 at least 0.21 um wide there and two y = 0.42 j tracks (`tests/test_template.py`). The project's own `make_tracks.tcl` and the core origin on the 0.48 grid come with the block. | answered for the cells; tracks at stage 4 |
| R5 | height sized on the inverter alone | The template study drew `an_nor2_x1` (9 sites) and `an_aoi21_x1` (12 sites) in full, folded, in the template; `make study` (2026-12-19) passed drc, lvs, lef and abutment with no change of the template (`reports/template_study.md`); N = 16 is frozen in `doc/template.md`. | answered |
| R6 | the flow could strip the "every cell" wrapper | Not built yet: the routed block (stage 4, and stage 6 for every cell). | open (`anvek:routed`) |
| R7 | an AOI21 arc characterised at its fastest side state | Not built yet: characterisation (stage 3). | open (`anvek:arcs`) |
| R8 | no BiCMOS supply kept every HBT inside its limits with a swing | Not built yet: BiCMOS study (stage 7). | open (`study:hbt_limits` and the other BiCMOS rows) |
| R9 | listed misses and kept failing tests | `tests/conftest.py` marks exactly the tests named by `miss:` rows of `signoff/pending` as `xfail(strict=True)`; `tests/test_misses.py` shows a listed failing test passes CI, a listed passing test and a listed unknown test fail it, and an unlisted failing test fails it. | answered |
| R10 | faults without a narrow build | `build/gds/CELL.gds` depends only on `anvek/` and `klayout/build_gds.py`; both faults build one GDS (`make build/gds/an_inv_x1.gds`); their times are in `reports/ci_times.md`. | answered |
| R11 | no CI margin, never measured on 2 cores | `reports/ci_times.md`: a whole `.ci/run` on 8 cores and the same under `taskset -c 0,1`. | answered for this stage; measured again at each stage that adds cells or corners |
| R12 | each iteration ran the whole flow | `make CELLS=... gds lef` and `make signoff-drawn` (drc, lvs, lef, abutment, original, pex only). `CORNERS=` comes with characterisation. | answered for drawing; corners at stage 3 |

## Second review (issue 4)

Cases found by reading the plan; each was checked by the shortest simulation that shows it.

| case | finding | shown by | state |
|---|---|---|---|
| 1 | A BiCMOS driver's 1.4 V high level can't drive the library's own 3.3 V cells, and the planned table compares a 0.7 V 50 % point with a 1.65 V one. | `make receiver-1p4V` (2026-12-19): `an_inv_x1`, extracted, typical corner, 25 C, VDD 3.3 V, input 1.4 V: output 3.01 V, so the driver's 1 is read as a 0, and 64 uA static current from VDD; the bench's measurements put VIL at 1.40 V and VIH at 1.88 V. The case holds. | not built yet: the rule (a thick-oxide receiver restoring VDDB levels to 3.3 V, a driver-load-receiver row at every corner, the table taken at the restored output) is in `doc/bicmos.md` and in the `study:bicmos_table` row of `signoff/pending` |
