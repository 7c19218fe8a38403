# The routed comparator

`comparator.sv` is a 4-bit unsigned magnitude comparator (A, B in; GT, EQ, LT out).
`comparator_top.sv` wraps it with the row cells that synthesis does not choose, and is the block
that `make block` takes from Verilog to GDS: Yosys (`read_slang`) maps it to the typical Liberty,
and OpenROAD-flow-scripts (`$FLOW_HOME`) floorplans, places, routes and fills it on the project's
own platform, generated under `build/platform` from `block/platform/` and the built views. The
flow's own `make lvs` is not used: signoff's routed check takes `build/block/6_final.odb` and
`6_final.gds` through the kit's DRC and LVS.

## Cells placed by hand

| instance | cell | why |
|---|---|---|
| `gt_buffer` | `an_buf_x4` | on the GT output: ABC maps the comparator to `an_inv_x1`, `an_nand2_x1` and `an_aoi21_x1` and chooses no buffer |
| `tap` | `an_tap` | every row cell ties its own wells through its rings, so the flow inserts no tap; one tap column shows the cell in a routed row |
| `fill` | `an_fill1` | the filler step takes `an_fill4` first; a row whose gaps are all multiples of four sites would have no `an_fill1` |

Each is `(* keep *)` in the Verilog, and `dont_touch.tcl`, the flow's `PRE_FLOORPLAN_TCL`, ties
their supplies and sets `set_dont_touch` on them, so that `remove_buffers`, `repair_design` and
`repair_timing` leave them (the flow's later global connections skip an instance it may not
touch). The resizer adds `an_buf_x4` on the ports (the flow's timing repair buffers), and the
filler step `an_fill4` and `an_fill1` in the gaps.

## Platform

`block/platform/config.mk`: the kit's technology LEF (`sg13g2_tech.lef`), the project's site and
cell LEF, Liberty and GDS, site `anvek_site`, fill cells `an_fill4 an_fill1`, no tap insertion
(`tapcell.tcl` does nothing), `an_buf_x4` as the synthesis buffer and driver, routing on Metal2 to
Metal5 with the RC values, the global-routing script and the KLayout technology of ORFS's
`ihp-sg13g2` platform. `make_tracks.tcl` is the project's: Metal1 horizontal at 0.42, Metal2
vertical at 0.48, offset 0, as the technology LEF states them (the stock script swaps them).
`pdn.tcl` runs the cells' Metal1 rails as follow-pins, with Metal4 and Metal5 straps. The library
has no tie cell yet: a constant in the design would name `an_tie_hi` or `an_tie_lo`, which no LEF
has, and the flow would stop.

## Checks

After the flow, `make block` runs OpenROAD's `check_antennas` on the routed block
(`antennas.tcl`) and fails unless it reports no net and no pin violation (`antennas.py`).
Repair is not claimed: the library has no antenna diode cell. `make block-report` writes
`reports/block.md` (`report.py`, with OpenSTA through `timing.tcl` at every locked corner, each
path with its slack against the constraints' clock).

`make icarus` runs the routed netlist (`build/block/6_final.v`) against the RTL over all 256
input vectors in Icarus (`tb_routed.v`, `icarus.py`), with the cells' Verilog models and the SDF
that OpenSTA writes from the typical Liberty and the routed parasitics (`sdf.tcl`), compiled
with `-gspecify -ginterconnect -Tmax` (OpenSTA leaves each typical value empty). It fails on
"sorry", an "SDF ERROR", an IOPATH not applied, an output that reads X, a vector unequal to the
RTL and a simulator that does not start. Icarus 13 applies no SDF COND: it drops the 15 COND
IOPATHs of the `an_aoi21_x1` instances' B1 (with `vvp -sdf-warn` it says so), and their IOPATH
without COND, the slowest state's, runs in every state. So `make icarus` fails today although
256 of 256 vectors are equal; `tests/test_icarus.py` holds both, the first as a listed miss in
`signoff/pending`.
