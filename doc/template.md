# Row template

The figures every Anvek row cell is drawn to, each with the layout rule that sets it (SG13G2
layout rules, sections 5.1-5.16 and 7.2; the kit's technology LEF for the tracks). The code is
`anvek/template.py` (numbers) and `anvek/generators/frame.py` (what every cell draws);
`tests/test_template_doc.py` compares the table below with the code. y = 0 is the VSS edge,
y = 6.72 the VDD edge, x = 0 the cell's left side; um.

## Site, height, tracks

| figure | um | set by |
|---|---|---|
| site `anvek_site` width | 0.48 | Metal2 pitch of the kit's technology LEF (vertical, OFFSET 0); CLASS CORE, SYMMETRY Y |
| height | 6.72 | 16 Metal1 tracks of 0.42 (horizontal, OFFSET 0); frozen by the template study below |
| Metal1 rail width | 0.48 | centred on the VSS and VDD edges, half in the cell; carries the ring contacts |
| ring bar width | 0.30 | Cnt.a 0.16 + 2 Cnt.c 0.07 |

Cells are whole sites wide and start on the 0.48 grid. Every signal pin is a Metal1 shape that
covers at least one Metal2 track x = 0.48 k (k = 1 .. sites - 1), with Metal1 at least 0.21 wide
there (a Via1 of 0.19 with the technology LEF's 0.01 enclosure), and at least two Metal1 tracks
y = 0.42 j (the plan's design review, R4). Pins stay off the rails.

## Stack-up, from the VSS edge

| figure | from | to | set by |
|---|---|---|---|
| ptap1 outer bar | -0.15 | 0.15 | centred on the VSS edge, under the rail |
| NMOS window (gates) | 0.58 | 1.58 | pSD.c1 0.03 + pSD.j1 0.40 above the outer bar; widest finger 1.00 |
| ptap1 inner bar | 2.02 | 2.32 | Cnt.e 0.14 + Cnt.a 0.16 + Cnt.d 0.07 + Gat.d 0.07 = 0.44 above the NMOS window (the NMOS gate contacts lie in this gap) |
| NWell lower edge | 2.94 | | NW.f1 0.62 above the ptap1 inner bar |
| ntap1 inner bar | 3.56 | 3.86 | NW.e1 0.62 inside the NWell edge |
| PMOS window (gates) | 4.30 | 6.14 | 0.44 above the ntap1 inner bar (the PMOS gate contacts lie in this gap); widest finger 1.84 |
| ntap1 outer bar | 6.57 | 6.87 | centred on the VDD edge, under the rail; the PMOS window ends pSD.d1 0.03 + pSD.i1 0.40 below it |
| NWell upper edge | 7.49 | | NW.e1 0.62 past the outer bar, so flipped rows merge NWell across the VDD rail |

The stack fits N = 16 exactly: the largest finger widths (NMOS 1.00, PMOS 1.84) use the whole
height, with no slack.

## Sides, implants, oxide

| figure | um | set by |
|---|---|---|
| least x of a gate from a side | 0.58 | the side bar's pSD edge (0.15 + pSD.c1 0.03) + pSD.j1 / pSD.i1 0.40 |
| least x of an NMOS diffusion from a side | 0.36 | the side bar's pSD edge 0.18 + pSD.d 0.18 |
| least x of a PMOS diffusion from a side | 0.36 | the ntap1 side bar 0.15 + pSD.d1 0.03 + pSD.c 0.18 |
| pSD of the PMOS window, x | 0.18 | pSD.d1 0.03 from the ntap1 side bars; from W - 0.18 |
| pSD of the PMOS window, y | 3.89 to 6.54 | pSD.d1 0.03 from the ntap1 bars; encloses every PMOS gate by pSD.i1 0.40 |
| pSD of the ptap1 ring | 0.03 around its Activ | pSD.c1 |
| NWell, x | -0.77 to W + 0.77 | NW.e1 0.62 past the ntap1 side bars, so abutted cells merge it |
| ThickGateOx | -0.42 to W + 0.42, -0.42 to 7.14 | TGO.a 0.27 past every Activ (the bars reach 0.15 past the cell), one rectangle over every device (TGO.c), merged by abutted cells (TGO.e) |
| ring Cont and Metal1 keep-out from a side | 0.09 | signoff's lef check allows no inner wire ending on a side (the plan's design review, R3) |

Only Activ (the ring bars), pSD, NWell and ThickGateOx cross a cell's left or right side.

## Rings serve as taps

Every row cell has one ptap1 ring (P+ Activ in pSD) around its NMOS window and one ntap1 ring
(N+ Activ in NWell) around its PMOS window. The outer bars lie under the rails; the vertical bars
are centred on the cell's sides, so abutted cells share them; the inner bars and the vertical
bars are bare Activ, so Metal1 crosses them freely. The contacts under each rail sit at the
middle of every site (x = 0.48 k + 0.16 to 0.32): the row across a shared rail, placed on the
same site grid and flipped, puts its contacts on exactly the same spots. Contacts that only
partly overlapped would form a ContBar (CntB.a1, CntB.b, CntB.b2): signoff's abutment check
reported exactly that for the first drawing, whose rail contacts were centred in each cell.

No part of a ring lies farther than 3.2 um from a rail contact (the ptap1 inner bar's top is
2.32 above the VSS edge, the ntap1 inner bar's bottom 3.16 below the VDD edge, and contacts are
one site apart), well inside LU.d and LU.d1 (6 um). So
rows need no separate taps for LU.a and LU.b; `an_tap` (two sites, both rings filled solid, a
contact column down the middle) is for flows that insert taps. The sign-off configuration names
no `tap` in `[library]`, so signoff's lvs judges each row cell's own ties: a ring left without
contacts leaves its well or the substrate untied, and lvs fails the cell. The ring-contacts
fault (the ntap1 ring of `an_inv_x1` drawn without its contacts) was caught that way by
`lvs:an_inv_x1` in a `signoff run signoff/anvek.toml` of 2026-12-19 ("port VDD lacks 1
sg13_hv_pmos body"). The 6 um distance itself is not measured by an own test.

## Devices

Gates are straight vertical GatPoly (L 0.45 NMOS, Gat.a3; L 0.40 PMOS, Gat.a4), fingers run
along y. Each NMOS lies against the top of the NMOS window with its gate contacts above it; each
PMOS lies against the bottom of the PMOS window with its gate contacts below it; Cont on GatPoly
is Cnt.e 0.14 from the Activ. Inputs cross the two inner bars on Metal1 from the NMOS contact
row to the PMOS contact row.

`an_inv_x1`: NMOS 0.65/0.45, PMOS 1.84/0.40, 4 sites (1.92 x 6.72 = 12.90 um2, 2.37 times the
kit's `sg13g2_inv_1` at 5.44 um2). The widths put VP at 1.649 V at the typical corner and 25 C
(schematic DC sweep, `make inv-vp`, run on 2026-12-19; NMOS 0.9 gave 1.549 V).
`an_tap`: 2 sites (0.96 x 6.72 = 6.45 um2). The other cells, with their sizes, crossings and
drive, are in `doc/cells.md`.

## Template study (the plan's design review, R5)

N was frozen at 16 only after the two widest cells, `an_nor2_x1` (9 sites; PMOS series stack
doubled to 2 x 1.8 a device and folded) and `an_aoi21_x1` (12 sites; NMOS A1-A2 stack doubled
to 2 x 0.9 and folded, B1 beside it), were drawn in this template with their poly contacts and
Metal1 wiring and passed signoff's drc, lvs, lef and abutment (`make study`, run on 2026-12-19;
`reports/template_study.md`). Neither needed a change of the template. What the study found:
a Metal1 strip that joins the outer fingers of a fold around the device limits PMOS fingers
under such a strip to 1.80 (not the window's 1.84) and NMOS fingers to about 0.9 (not 1.00).
The folded 12-site `an_aoi21_x1` was then replaced in library Anvek by an unfolded cell of
8 sites in the same template (`doc/cells.md`), which joins its nodes inside the Activ and keeps
the full windows, and the folded `an_nor2_x1` by an unfolded cell of 6 sites with both PMOS at
the full 1.84.

## LEF

`klayout/write_lef.py` writes each cell's LEF from its GDS and CDL: SIZE from the prBoundary,
SITE `anvek_site`, SYMMETRY X Y, one PIN per Metal1 label (direction from the CDL's
`*.PININFO`; VDD and VSS as POWER and GROUND, SHAPE ABUTMENT) and every other Metal1 shape as
OBS. Each signal pin carries its antenna areas on Metal1, taken from the drawn layout by
klayout.db's LayoutToNetlist: an INPUT its ANTENNAGATEAREA, the GatPoly over Activ inside
ThickGateOx that its net reaches through Metal1, Cont and GatPoly; an OUTPUT its ANTENNADIFFAREA,
the source and drain Activ (not the tie rings) that its net contacts. An input that reaches no
gate, an output that reaches no diffusion, a gate outside ThickGateOx or a cell with signal pins
and no Activ, GatPoly, Cont or ThickGateOx is refused. Magic's `lef write -hide` was tried first
on `an_inv_x1` (Magic 8.3.629, 2026-12-19): it wrote CLASS BLOCK with no SITE, DIRECTION or USE, and moved the 5 nm edge of pin A from 0.795 to
0.790, onto its own grid; so the project writes its own.
