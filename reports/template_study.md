# Template study (design review R5)

A report of the run below, at commit d2d3573; its paths are that commit's. The drawing code is
now under `anvek/generators/`, and library Anvek's `an_aoi21_x1` is an unfolded 8-site cell
(`doc/cells.md`) that replaced the folded one reported here. The folded `an_nor2_x1` was likewise
replaced by the unfolded 6-site cell of library Anvek.

The row height N = 16 (6.72 um) was to be frozen only after the device rows of the two widest
cells, `an_nor2_x1` and `an_aoi21_x1`, were drawn in the template with their folded series
stacks, poly contacts and Metal1 wiring, and passed the kit's DRC. Both are drawn completely
(`anvek/cells/nor2.py`, `anvek/cells/aoi21.py`, built by `klayout/build_study.py`) and pass
drc, lvs, lef and abutment. **N = 16 held**: neither cell needed a change of the template.
They are not in library Anvek yet (not in `CELLS`, `ALL_CELLS` or `signoff/anvek.toml`).

## What was drawn

| cell | sites | size (um) | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| an_nor2_x1 | 9 | 4.32 x 6.72 | 29.03 | sg13g2_nor2_1 (1.92 x 3.78) | 7.26 | 4.0 |
| an_aoi21_x1 | 12 | 5.76 x 6.72 | 38.71 | sg13g2_a21oi_1 (2.40 x 3.78) | 9.07 | 4.3 |

Kit areas from the SIZE lines of the kit's standard-cell LEF (sg13g2_stdcell).

**an_nor2_x1**, Y = !(A | B). NMOS (L 0.45): A and B in parallel, W 0.9 each, one Activ
`VSS|A|Y|B|VSS`. PMOS (L 0.40): A and B in series, doubled to W 3.6 a device as two fingers of
1.8, folded `VDD|A|n1|B|Y|B|n2|A|VDD` (n1, n2 uncontacted shared diffusion, so the fold is two
A-B stacks in parallel sharing Y; the CDL says so). Pull-up: two stacks of 1.8 + 1.8 in series,
about a single 1.8 device (the inverter's PMOS is 1.84).

**an_aoi21_x1**, Y = !((A1 & A2) | B1). NMOS (L 0.45): A1-A2 in series, doubled to W 1.8 a
device as two fingers of 0.9, folded `VSS|A1|n1|A2|Y|A2|n2|A1|VSS`; B1 (0.9) on an Activ of
its own, `Y'|B1|VSS`, Act.b to the right. PMOS (L 0.40), chosen: `VDD|A1|m|B1|Y|B1|m|A2|VDD`,
A1 1.8, A2 1.8, B1 3.6 (two fingers), m contacted on both sides and joined. Pull-up with A1 and
A2 low: 3.6 in series with 3.6, about a 1.8 device (inverter 1.84); with one of them low: 1.8
in series with 3.6, about 1.2 (two thirds). These are width sums, not simulated. With m one
node, A1 and A2 get one finger each: doubling them puts m on both sides of a VDD column, and
the join of m would then enclose an A gate contact.

Wiring (all gate contacts inside their ring: NMOS above, PMOS below; no Metal2):

- The inner pair of a fold shares one poly pad, contacted on one side; the drain column between
  the pair crosses the pad's poly on Metal1 (`pads`, below).
- The outer pair cannot be joined in poly: the 0.44 um between a device and its inner ring bar
  holds one row of pads (a second poly bar would need 0.75). It is joined on Metal1 around the
  device: NOR2's PMOS A fingers by legs over both A gates and a strip over the PMOS; AOI21's
  NMOS A1 fingers by legs and a strip under the NMOS. Each strip lies M1.e (0.22) from its rail.
- AOI21's PMOS m columns rise to the same kind of strip over the PMOS. In both PMOS the Y column
  leaves out its top contact for the strip (4 contacts of 5; `short`, below).
- AOI21: Y joins Y' on Metal1 above the NMOS contacts; A1, Y and B1 run up on Metal1. A2's PMOS
  finger lies right of Y and B1, its NMOS finger left of them, so A2 crosses under both on a
  GatPoly jumper between the inner ring bars (y 2.94 to 3.24, in the NWell, clear of every
  Activ). This is the one poly crossing; internal nets and Y are on Metal1 and diffusion only.
- Pins: A (k = 2), Y (k = 4), B (k = 5) for NOR2; A1 (k = 3), Y (k = 5), B1 (k = 6), A2
  (k = 7) for AOI21; each a Via1 landing (0.21) centred on x = 0.48 k at two tracks or more,
  off the rails; Cont and Metal1 other than the rails 0.09 inside the sides (checked by
  `tests/test_study.py` with the row template's own checks).

## What the template forced

- Site count: NOR2's PMOS fold is 3.16 wide, 3.88 with the side margins (0.36 each): 8 sites
  (3.84) miss by 0.04, so 9. AOI21's NMOS (stack 3.36, Act.b 0.21, B1 1.13) is 5.42 with the
  margins: 12 sites. An 11-site AOI21 would put B1 on the stack's Activ, between the two Y
  regions, and need a second crossing; it was not drawn.
- The strip over a PMOS needs 0.38 between the PMOS Activ top and the VDD rail (0.16 + M1.e
  0.22): PMOS fingers at most 1.80, not the window's 1.84. The strip under an NMOS needs the
  drain Metal1 M1.b above it: NMOS fingers of 0.9 fit (Activ from 0.68, strip 0.46 to 0.62,
  drain Metal1 from 0.82); the window's 1.00 would not.
- signoff takes a configuration's file name as the NAME of the rows of `signoff/pending`, whose
  `study:*` rows are the project's own: a `signoff/study.toml` stops with `SIGNOFF ERROR:
  signoff/pending: study:vtc must name one check of this configuration`. The configuration is
  `signoff/template_study.toml`.

## Change to the MOS primitive

`anvek/primitives/hv_mos.py`: two optional string parameters of `parse`, `pads` (default "":
one pad over all fingers, a contact on each, as before; e.g. "0 1-2:2 3" splits the pad row,
":2" naming the contacted fingers) and `short` (default "": regions whose contact column leaves
out the contact farthest from the gate contacts). `draw` returns two more keys, `sd_m1` and
`pads`; the other keys are unchanged (`pad_m1` is the first pad's Metal1, the only one by
default). The library's PCell declarations are unchanged. `an_inv_x1` and `an_tap` build the
same GDS (byte for byte, dates masked) and LEF as before the change.

## Run

`make study`, 2026-12-19 20:32 UTC, on commit d2d3573 (signoff 1.6c), as printed:

```
PASS  lef          9 of 9 items passed, 0 s
PASS  lvs          6 of 6 items passed, 2 s
        note: a tap's ties to the wells are not judged in its own cell; the check routed compares each transistor's body
PASS  drc          3 of 3 items passed, 18 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  abutment     1 of 1 items passed, 19 s
        note: above and below, a cell meets itself and a sample of the others; the array is abutment/placed.gds
figures: an_tap.area_um2=6.4512 an_aoi21_x1.area_um2=38.707 an_nor2_x1.area_um2=29.03
SIGNOFF PARTIAL template_study (not signed off): 4 passed; not run: lock, pex, original, routed, logic, liberty, arcs, spec, rebuilt, goals, faults
ok   an_nor2_x1: 1 ptap1 tie(s), contacted to VSS
ok   an_nor2_x1: 1 ntap1 tie(s), contacted to VDD
ok   an_aoi21_x1: 1 ptap1 tie(s), contacted to VSS
ok   an_aoi21_x1: 1 ntap1 tie(s), contacted to VDD
```

Items: lvs "8 devices and 6 ports match" (AOI21), "6 devices and 5 ports match" (NOR2);
abutment "no violation on 21 side-by-side junctions in 8 rows" (the two cells and `an_tap`).

## Not run

pex, original, routed, logic, liberty, arcs, spec, rebuilt, goals, faults and lock were not run;
drc ran no antenna and no density rules. Nothing was simulated: the drive figures above are
width sums, and the sizes are the study's, not set for VP. The cells are not in library Anvek,
its Liberty or the routed block.
