# Characterisation and Liberty

`make char` characterises the eight logic cells, and the tie cell `an_tie` by its leakage alone, on
the netlist that `signoff extract signoff/anvek.toml CELL` writes (`build/extracted/CELL.spice`,
the very netlist that signoff's arcs check simulates), at each locked corner of
`signoff/anvek.limits.toml`. `make lib` writes one Liberty a corner (`build/lib/anvek_CORNER.lib`)
and each cell's Verilog (`build/cells/CELL/CELL.v`); `make views` copies both to `lib/` and
`cells/CELL/` for a commit, and signoff's rebuilt check holds the committed files to the rebuilt
ones. Inner loop: `make char CELLS=an_nand2_x1 CORNERS=typ_3p3V_25C`.

## Runs

`char/characterise.py` runs one ngspice process a (cell, arc, corner), each in its own folder
under `build/char/CELL/CORNER/ARC/`, `JOBS` of them at a time (the number of cores by default),
each with one simulation thread (`char/ngspice.py`). A process loops over its 49 grid points in
`.control` with `alterparam` and `reset`; only the measured figures are kept, in
`build/char/CELL/CORNER.json`. Leakage is one more process a (cell, corner). The benches are
jinja2 templates, `char/benches/arc.sp.j2`, `leakage.sp.j2` and `search.sp.j2`. Models: the
kit's `cornerMOShv.lib`, section `mos_tt`, `mos_ss` or `mos_ff` by the corner's process, at the
corner's temperature and supply.

`an_tie` has outputs and no inputs, so it gets the leakage process alone, with no search and no
arc. Its Liberty entry has the pins HI and LO with the functions `"1"` and `"0"`, its area and
`cell_leakage_power`, and no `timing` group or `max_capacitance`.

The arc of `an_buf_x16` is the costliest run. Measured while the cell was drawn, on a machine
loaded with other jobs and not in a CI run, it took about 57 s a corner against 15 s for
`an_buf_x4`'s arc, so the two figures give a ratio rather than a CI time.

## Definitions

| figure | definition |
|---|---|
| input edge | a straight ramp whose 20-80 % time is the table's input slew (0-100 % in slew / 0.6); `slew_derate_from_library : 1` |
| delay | input at 50 % of VDD to output at 50 % of VDD; it may be negative where a slow input ramp lets the output cross first |
| transition | output 20 % to 80 % of VDD, either way |
| input slews | 0.02, 0.06, 0.12, 0.25, 0.5, 1.1, 2.5 ns, the same for every cell; 2.5 ns is the library's maximum transition |
| loads | 0.005, 0.012, 0.03, 0.07, 0.16, 0.4 and 1 times the cell's maximum capacitance, at least 1 fF, rounded to 0.1 fF |
| maximum capacitance | the load at which the slowest output transition of the cell, over every arc and both edges at input slew 2.5 ns, reaches 2.5 ns, searched at every locked corner of the `ss` process and the least taken. Secant steps from 0.1 and 0.4 pF until the transition is within 0.2 % of 2.5 ns, at most 8 more runs, else the run fails |
| a grid point | two transients from the DC state, the input rising in one and falling in the other; each lasts 1.2 ramps plus six expected output transitions plus 0.3 ns, and the output must end within 0.1 % of VDD of its rail, else the run fails |
| internal energy | the supply's energy over the transient, less the load's C VDD^2 where the output rises, less the leakage of the state the edge leaves over the transient's length; Liberty's `rise_power` and `fall_power` by output edge |
| pin capacitance | the charge that the input source gives over its edge, divided by VDD, at input slew 0.25 ns and the least load; the greatest over the pin's side states; `capacitance` is the mean of rise and fall |
| leakage | VDD times the supply current at the DC operating point of each input state, one `leakage_power` a state; `cell_leakage_power` is their mean. A current under 1 fA either way is taken as none (`LEAST_CURRENT_A`), because the tie cell's devices, on with no drain bias, give a few 1e-18 A of either sign; more than 1 fA back into the supply stops the run |
| area | width times height of the cell's LEF `SIZE` |
| function | from the cell's function source, `cells/CELL/CELL.toml`, which also gives the Verilog's `assign` (`char/cells.py`) |

A measurement that ngspice does not print, prints as failed or prints twice, a number it cannot
read, an output that never crosses a threshold, a transition that is not positive, an output
that does not settle, a load axis that does not rise and a corner that is not in the locked
limits each stop the run with an error (`tests/test_char.py`).

## Side states

An arc whose side inputs have more than one state that lets the input switch the output is
simulated in each. Of the library's cells only `B1` of `an_aoi21_x1` has more than one: A1 A2 =
00, 01 and 10. Each gets a Liberty `timing` and `internal_power` group with its `when`, and the
`timing` group its `sdf_cond` (`A1 == 1'b0 && A2 == 1'b1` for `!A1 & A2`). A default group with
no `when` keeps the greatest value of every table entry over the states, because signoff's arcs
check takes the slowest state that a `when` allows. At the typical corner, at 0.25 ns and
22.5 fF, B1's output rise takes 230 ps with 00 (two parallel PMOS in series with B1's), 293 ps
with 01 and 274 ps with 10 (`lib/anvek_typ_3p3V_25C.lib` of commit 42e0253).

## Verilog

`char/verilog.py` writes each cell's module from its function source, and its `specify` block
from the typical Liberty (`anvek_typ_3p3V_25C`): one path an arc, `if (sdf_cond)` paths for the
`when` arcs and an `ifnone` path for their default, all plain paths (`(B1 => Y)`), never
edge-sensitive. Each delay is its arc's `cell_rise` and `cell_fall` at the grid point (4, 4),
counted from 1: input slew 0.25 ns and the fourth load, 0.07 times the maximum capacitance
(`VERILOG_POINT` in `char/verilog.py`, held by `tests/test_char_figures.py`).

## Figures

From the Liberty files of commit 42e0253, which the last `.ci/run` (a clean clone of that
commit, ended 2026-12-20 13:18 UTC) rebuilt equal, with no entry different in any of the seven
(signoff's rebuilt check). The maximum capacitance is the `max_capacitance` of each output pin,
the same in every file. It is set at `slow_3p0V_125C` for every cell, and the search runs are
those of that corner in the run's log.

| cell | maximum capacitance (pF) | search runs | grid loads (pF) |
|---|---:|---:|---|
| an_inv_x1 | 0.2495 | 4 | 0.0012 to 0.2495 |
| an_inv_x2 | 0.5012 | 4 | 0.0025 to 0.5012 |
| an_inv_x4 | 1.0126 | 5 | 0.0051 to 1.0126 |
| an_nand2_x1 | 0.2249 | 4 | 0.0011 to 0.2249 |
| an_nor2_x1 | 0.142 | 4 | 0.001 to 0.142 |
| an_aoi21_x1 | 0.1405 | 4 | 0.001 to 0.1405 |
| an_buf_x4 | 1.0371 | 4 | 0.0052 to 1.0371 |
| an_buf_x16 | 4.1943 | 5 | 0.021 to 4.1943 |
| an_tie | none (no arc) | - | - |

Before `slow_3p0V_125C` was locked, the maximum capacitance was set at `slow_3p3V_125C`
(`make lib` at commit ceb6bb1): 0.2667 pF for `an_inv_x1`, 0.2435 for `an_nand2_x1`, 0.1504 for
`an_aoi21_x1` and 1.1112 for `an_buf_x4`. The 3.0 V supply lowers each, and with it every grid
load, by 6 to 8 %.

The least grid load of `an_buf_x16` is 21 fF (0.005 of its 4.19 pF). In the routed comparator
it drives the GT port, 20.8 fF with the route (0.8 fF of wiring and the constraint's 20 fF), so
OpenSTA extrapolates below the table there.
`tests/test_block.py` compares each routed stage's delay with the typical Liberty table and
counts such a stage apart, allowing at most one.

The Verilog's delay point (0.25 ns, fourth load) at each corner, rise / fall in ps, default arcs:

| cell | arc | typ_3p3V_25C | typ_3p3V_m40C | typ_3p3V_125C | slow_3p3V_m40C | slow_3p3V_125C | slow_3p0V_125C | fast_3p6V_m40C |
|---|---|---|---|---|---|---|---|---|
| an_inv_x1 | A -> Y | 163 / 178 | 154 / 163 | 177 / 203 | 173 / 181 | 198 / 222 | 212 / 235 | 130 / 143 |
| an_inv_x2 | A -> Y | 158 / 172 | 150 / 158 | 171 / 197 | 168 / 175 | 192 / 214 | 205 / 227 | 127 / 139 |
| an_inv_x4 | A -> Y | 158 / 172 | 150 / 157 | 171 / 196 | 168 / 174 | 191 / 213 | 205 / 226 | 127 / 139 |
| an_nand2_x1 | A -> Y | 173 / 149 | 164 / 130 | 187 / 184 | 183 / 147 | 209 / 203 | 222 / 221 | 141 / 111 |
| an_nand2_x1 | B -> Y | 163 / 167 | 154 / 146 | 177 / 202 | 173 / 162 | 198 / 218 | 211 / 234 | 131 / 128 |
| an_nor2_x1 | A -> Y | 163 / 153 | 152 / 139 | 182 / 177 | 175 / 155 | 210 / 192 | 229 / 205 | 126 / 121 |
| an_nor2_x1 | B -> Y | 184 / 136 | 174 / 122 | 200 / 159 | 201 / 138 | 230 / 174 | 244 / 187 | 146 / 105 |
| an_aoi21_x1 | A1 -> Y | 188 / 132 | 176 / 114 | 210 / 163 | 202 / 129 | 242 / 180 | 263 / 197 | 147 / 96 |
| an_aoi21_x1 | A2 -> Y | 170 / 148 | 158 / 129 | 190 / 180 | 182 / 142 | 219 / 194 | 238 / 209 | 132 / 112 |
| an_aoi21_x1 | B1 -> Y | 200 / 141 | 189 / 127 | 218 / 164 | 218 / 142 | 250 / 179 | 267 / 190 | 159 / 110 |
| an_buf_x4 | A -> X | 292 / 301 | 265 / 279 | 338 / 342 | 297 / 316 | 374 / 385 | 401 / 413 | 231 / 238 |
| an_buf_x16 | A -> X | 276 / 300 | 250 / 278 | 321 / 340 | 280 / 314 | 354 / 382 | 380 / 409 | 218 / 239 |

The loads differ between cells, so the columns compare corners, not cells. `an_inv_x1` leaks
0.54 pW at typ 25 C, 0.036 pW at typ -40 C and 221 pW at typ 125 C, and `an_tie` 0 at every
corner. `reports/compare_kit.md` sets every cell beside the kit's of the same function and drive
(`make compare`), `an_tie` beside `sg13g2_tiehi` and `sg13g2_tielo` by area and leakage.

## Load axis

Between two grid loads the Liberty is read by linear interpolation, while the delay bends most at
small loads, where the input slew still dominates. The axis is therefore closest at its small end,
each load 2.3 to 2.5 times the one before, so that the interpolated delay stays within 3 % of the
simulated one. The earlier axis (0.005, 0.05, 0.1, 0.2, 0.35, 0.6 and 1 times the maximum
capacitance) put a factor of ten between its first two loads, where most nets of a block lie. A
sweep of 41 loads with the same bench, run while the axis was chosen and not part of the build,
found the Liberty optimistic there by up to 5.9 % (the inverter's rise).

`make datasheet` measures the error at every corner, from the sweeps of `make vtc` (below), and
`doc/datasheet.md` tables the worst of each cell at each corner. In the `doc/datasheet.md` of
commit 42e0253 the greatest is -1.75 % (`an_inv_x4` rising, between 30.4 and 70.9 fF at
slow_3p0V_125C), and the greatest at typ_3p3V_25C is -1.58 % (`an_inv_x4` rising, between the
same loads). Every one is negative, so the Liberty stays slightly optimistic between grid loads.
Only the input slew of the sweep, 0.25 ns, is measured, and the sweep starts at each cell's least
grid load, so it says nothing about the extrapolation below it. The axis is one for every cell,
and a cell whose own error passes 3 % stops `make datasheet`.

## Transfer curves

Each logic cell's static levels and noise margins come from DC sweeps of its extracted netlist:
one input swept from 0 to VDD in 1 mV steps (3,301 points at 3.3 V), in each side state that
lets it switch the output, the other inputs held at a rail. One ngspice process with one thread
runs each sweep, and `char/vtc.py` reads the curve that ngspice writes. `an_tie` has no
transfer curve. Its outputs are held by the bench `hold_an_tie` instead (`doc/cells.md`).

| figure | definition |
|---|---|
| VOH, VOL | output at the input rail that gives a high or a low output |
| VIL, VIH | the lowest and the highest input where the gain \|dVout/dVin\| is 1, by linear interpolation between points; with more than two such points (several knees) the outermost |
| VP | input where Vout = Vin (inverting), or Vout = VDD/2 (non-inverting) |
| NML, NMH | VIL - VOL and VOH - VIH, also given as fractions of VDD |

A curve is refused, and its run fails, when it holds NaN, is truncated, has a step other than
1 mV, has fewer than two unity-gain points, or moves against its sense by more than 1 uV from
the running extreme. The 1 uV tolerance lets through the reversals of up to 2.2e-13 V that
gate-induced drain leakage gives near the rails.

The same code serves signoff and the build. Under signoff, `python -m char.transfer bench CELL`
is the `command` of the bench `vtc_CELL` (`signoff/anvek.toml`), which signoff runs at every
locked corner on its own extraction and judges against the specification's rows `CELL_nml` and
`CELL_nmh`. For each input and side state it prints `nml_v`, `nmh_v`, `vp_v`, `nml_of_vdd` and
`nmh_of_vdd`, with a label line that names the input and state. `make vtc` runs the same sweeps
at every corner into `build/vtc/CELL/CORNER.json`.

## Delay against load

`make vtc` also runs `char/load_sweep.py`: each arc at each corner, input slew 0.25 ns (the
middle of the table's slews), into the cell's seven grid loads and the geometric middle of each
pair of neighbouring grid loads, 13 loads in all. The bench is the characteriser's
(`char/benches/arc.sp.j2`), so the definitions above hold. Results go to
`build/vtc/CELL/CORNER.load.json`.

## Datasheet

`make datasheet` writes `build/datasheet/datasheet.md` and its plots from the Liberty files and
the sweeps above (`char/datasheet.py`); `make views` copies the text to `doc/datasheet.md`. At
every swept load, at every corner, each arc's delays are held to the same corner's Liberty table
interpolated there. At a grid load this holds the Liberty to a second simulation of its own point,
and at a middle it gives the interpolation error of the load axis. A difference past 3 % stops the
build.

## What holds the figures

signoff's liberty and arcs checks read the seven Liberty files and simulate delays, slews, pin
capacitance, leakage and energy again. What they do not simulate is tested here:

- `tests/test_char_figures.py`: the inverter's maximum capacitance against a second simulation at
  the slow corners (its slower transition at 2.5 ns input slew is 2.5 ns within 1 %, and no
  more than 0.5 % over); its energy and leakage at the Verilog's table entry against a second
  simulation (leakage within 1 %, rise plus fall energy within 3 %, each edge within 3 fJ); each
  Verilog delay against its table entry, in every cell.
- `tests/test_compare.py`: the comparison's reading, units and interpolation against hand
  calculations on a small Liberty (`tests/cases/compare_small.lib`) and on the kit's
  `sg13g2_inv_1`; the inverter's delay and energy at 0.25 ns and 50 fF against a second
  simulation (2 % and 5 %); its FO4 delay against a chain of inverters, each with a fan-out of
  four (5 %); the pairing of the own typical, slow and fast corners with the kit's files of the
  same role, where a swapped pair, a file of another corner or a missing file fails; the
  committed report against the one the script writes now.
- `tests/test_char.py`: function sources, corners, parsing and every limit of the run, the
  slowest side state with unequal tables in both orders.
- `tests/test_tie.py`: the tie cell's leakage deck has no input; a supply current of 0.99 fA
  either way is none, and 1.01 fA back into the supply fails the run; its Liberty and Verilog text;
  a Liberty of the tie alone and a garbled tie result each fail; the hold figures just inside and
  just past 10 mV, and the loaded figures at the typical corner against Ohm's law (5 %).
- `tests/test_vtc.py`: the extractor against the reference's figures (the BiCMOS inverter of
  *Digital Electronics, 14. BiCMOS Technology: BiCMOS circuits*, section "Static transfer
  characteristic of inverter (b), and its levels and noise margins"), logistic curves with knees
  solved by hand (2 mV), a curve with two knees a side, a steepest slope of 0.99 and of 1.01,
  reversals just inside and just past 1 uV, two real curves with leakage reversals, the worst of
  unequal margins in both orders, and each garbled, truncated or missing input.
- `tests/test_transfer.py`: the bench prints five figures a sweep and fails outside signoff, on a
  failed sweep or a missing netlist; a second simulation of operating points, written apart, at
  VIL and VIH plus and minus 5 mV gives a slope within 10 % of -1 with the output above VP at
  VIL and below it at VIH, and at VP gives Vout within 5 mV of VP (`an_inv_x1` at typ 25 C, B1 of
  `an_aoi21_x1` with A1 = 0, A2 = 1 at typ -40 C); the load sweep's inputs and limits.
- `tests/test_datasheet.py`: the committed `doc/datasheet.md` against the built one (every
  number within 1 %, the run line aside); the Liberty check of the delay against load with
  swapped edges, doubled delays and 3.1 % off at a grid load, and 3.1 % off at a middle, each of
  which fails, and 2.9 % off at each, which passes; the worst difference of unequal values
  picked in both orders.
- Default arcs: in a signoff run of 2026-12-19 (the fault `aoi21_fastest_state`, which makes
  the default arc of B1 keep the fastest state), signoff's arcs check passed that arc: at
  typ_3p3V_25C it gave the table's 333.4 ps rise beside ngspice's "334.4 to 461.1 ps" over the
  three states. `tests/test_char_figures.py` holds every default arc of the committed Liberty
  files, and of the typical one built from `build/char`, no faster than any of its states in
  any entry; the fault is caught by that test (`signoff/anvek.toml`).
