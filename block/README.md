# The routed blocks

The project's OpenROAD platform takes any combinational design under `block/NAME/` from Verilog
to GDS. `make block DESIGN=NAME` maps the design's top with Yosys (`read_slang`), then
OpenROAD-flow-scripts (`$FLOW_HOME`) floorplans, places, routes and fills it on the platform that
`make platform` generates under `build/platform` from `block/platform/`. The flow's results are
copied to `build/block/NAME/6_final.{odb,gds,v,spef,sdc}`, and its work stays under
`build/block/NAME/work`. `DESIGN` is `comparator` when not given, and `make` routes every design
under `block/`. The flow's own `make lvs` is not used: signoff's routed check takes
`build/block/comparator/6_final.odb` and `6_final.gds` through the kit's DRC and LVS.

| design | top | inputs | outputs | virtual clock | input and output delay |
|---|---|---|---|---|---|
| `comparator` | `comparator_top` | A[3:0], B[3:0] | GT, EQ, LT | 5.0 ns | 0 ns |
| `alu4` | `alu4_top` | A[3:0], B[3:0], OP | Y[3:0], CO, GT, EQ, LT, VALID | 5.0 ns | 0.5 ns |

`comparator.sv` is a 4-bit unsigned magnitude comparator. `alu4.sv` is a 4-bit ALU: OP = 0 gives
the sum A + B on Y with its carry on CO, and OP = 1 the difference A - B with its borrow on CO.
GT, EQ and LT compare A with B whatever OP is, and VALID is a constant 1, which synthesis maps to
the HI output of `an_tie`. Neither design has a clock, so each constraint bounds its
input-to-output paths with a virtual clock, an `an_buf_x4` driving each input and 20 fF on each
output.

## Platform

`block/platform/config.mk` names the kit's technology LEF (`sg13g2_tech.lef`) and the project's
committed views: the site (`lib/anvek_site.lef`), the cell LEF (`cells/CELL/CELL.lef`) and the
Liberty files (`lib/`), with the GDS built from the PCells (`build/gds/`). The cells are the
Makefile's `ALL_CELLS`. Because the views are the committed ones, `make block` does not wait for
characterisation; signoff's rebuilt check holds them equal to the built ones.

Synthesis (ABC) and the resizer use the Liberty of `slow_3p0V_125C`, because of the locked
corners it is the one where setup is worst (slow devices at 125 C, with 0.3 V less supply than
`slow_3p3V_125C`).

The other settings are site `anvek_site`, fill cells `an_fill4 an_fill1`, no tap insertion
(`tapcell.tcl` does nothing), `an_tie` as the tie cell (`an_tie HI` and `an_tie LO`),
`an_buf_x4` as the synthesis buffer and driver, and routing on Metal2 to Metal5 with the RC
values, the global-routing script and the KLayout technology of ORFS's `ihp-sg13g2` platform.
Only `an_tap` and the fill cells are kept from synthesis and repair, so repair may choose any
drive. `make_tracks.tcl` is the project's: Metal1 horizontal at 0.42, Metal2 vertical at 0.48,
offset 0, as the technology LEF states them (the stock script swaps them). `pdn.tcl` runs the
cells' Metal1 rails as follow-pins, with Metal4 and Metal5 straps.

## Adding a design

A design is a folder `block/NAME/` with:

| file | contents |
|---|---|
| `NAME.sv` | the RTL, module `NAME`, which Icarus takes as the reference |
| `NAME_top.sv` | the top that the flow takes, module `NAME_top`, with the same ports: `NAME` and any cells placed by hand |
| `constraint.sdc` | a virtual clock, input and output delays, the input driver and output load |
| `config.mk` | the settings below |

| setting | value |
|---|---|
| `DESIGN_NAME` | the top, `NAME_top` |
| `DESIGN_NICKNAME` | `NAME`, the flow's folder name |
| `PLATFORM` | `anvek` |
| `VERILOG_FILES` | the two sources, as `$(DESIGN_DIR)/NAME.sv` |
| `SDC_FILE` | `$(DESIGN_DIR)/constraint.sdc` |
| `REFERENCE` | `NAME` |
| `DONT_TOUCH` | the instances placed by hand, else empty |
| `CORE_UTILIZATION`, `CORE_MARGIN`, `PLACE_DENSITY`, `SYNTH_HIERARCHICAL`, `USE_FILL` | as the comparator's, or the design's own |

The top and the reference are separate modules because Icarus holds the routed netlist of the
top and the RTL of the reference in one simulation. The routed top's inputs, taken together, must
not exceed 16 bits, because Icarus runs every input vector. Once the folder exists, `make`,
`make block-report` and `tests/` take the design with the others.

## Cells placed by hand

The comparator's wrapper places the row cells that synthesis does not choose.

| instance | cell | why |
|---|---|---|
| `gt_buffer` | `an_buf_x4` | on the GT output: ABC maps the comparator to the x1 gates and chooses no buffer |
| `gt_driver` | `an_buf_x16` | after `gt_buffer` on GT: the resizer takes `an_buf_x4` for its repair buffers |
| `eq_inverter` | `an_inv_x2` | on EQ, with `eq_driver`: two inversions leave the function as it is |
| `eq_driver` | `an_inv_x4` | on EQ after `eq_inverter` |
| `tie` | `an_tie` | its LO holds the second input of `lt_gate`; the comparator has no constant for synthesis to tie |
| `lt_gate` | `an_nor2_x1` | on LT, inverting the inverted LT from the core with its other input held low |
| `tap` | `an_tap` | every row cell ties its own wells through its rings, so the flow inserts no tap; one tap column shows the cell in a routed row |
| `fill` | `an_fill1` | the filler step takes `an_fill4` first; a row whose gaps are all multiples of four sites would have no `an_fill1` |

Each is `(* keep *)` in the Verilog, and the design's `DONT_TOUCH` names it. `dont_touch.tcl`,
the flow's `PRE_FLOORPLAN_TCL` for every design, ties their supplies and sets `set_dont_touch` on
them, so that `remove_buffers`, `repair_design` and `repair_timing` leave them (the flow's later
global connections skip an instance it may not touch). It fails when a name in `DONT_TOUCH` is
no instance of the synthesised design. The resizer adds `an_buf_x4` on the ports (the flow's
timing repair buffers), and the filler step `an_fill4` and `an_fill1` in the gaps.

## Checks

After the flow, `make block` reads the detailed router's DRC report
(`build/block/NAME/work/reports/anvek/NAME/base/5_route_drc.rpt`) with `route_drc.py`, which
passes only an empty report. A missing or unreadable report fails, and so does any line out of
OpenROAD's pattern (`violation type:`, `srcs:`, an optional `comment:`, then `bbox = ... on Layer`).
For a report with violations it prints their count by kind and layer and lists the first ten with
their boxes and nets. `make block` then runs OpenROAD's `check_antennas` on the routed block
(`antennas.tcl`, log `build/block/NAME/antennas.log`) and fails unless it reports no net and no
pin violation (`antennas.py`). Repair is not claimed: the library has no antenna diode cell.
`make block-report` writes `reports/block.md` (`report.py`) for every design side by side, with
OpenSTA through `timing.tcl` at every locked corner, each worst path with its slack against the
design's own clock.

`make icarus DESIGN=NAME` runs the routed netlist (`build/block/NAME/6_final.v`) against the
reference over every input vector in Icarus (`tb_routed.v`, `icarus.py`), with the cells'
Verilog models and the SDF that OpenSTA writes from the typical Liberty and the routed
parasitics (`sdf.tcl`), compiled with `-gspecify -ginterconnect -Tmax` (OpenSTA leaves each
typical value empty). `icarus.py` reads the top's ports from the netlist and writes the
testbench's declarations (`tb_design.vh`): the inputs in the order the netlist declares them,
the first one most significant, make up the vector, and every output is compared. It fails on
"sorry", an "SDF ERROR", an IOPATH not applied, an output that reads X, a vector unequal to the
RTL and a simulator that does not start.

Icarus 13 applies no SDF COND: it drops the COND IOPATHs of B1 of each `an_aoi21_x1` instance
(with `vvp -sdf-warn` it says so), and their IOPATH without COND, the slowest state's, runs in
every state. So `make icarus` fails today for both designs, although every vector is equal
(256 of 256 for the comparator, 512 of 512 for `alu4`). `tests/test_icarus.py` holds both
results for each design, the full check as a listed miss in `signoff/pending`.
