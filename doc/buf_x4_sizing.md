# an_buf_x4: first-stage width

## Simulated sweep

The output stage of `an_buf_x4` is four `an_inv_x1` in parallel (NMOS ng=4 w=2.6u l=0.45u,
PMOS ng=4 w=7.36u l=0.4u). In the 11-site cell the first stage is one finger of each device and
shares one Activ with the output stage; at NMOS 0.65u and PMOS 1.84u it needs no step in that
Activ. The bench `char/benches/buf_x4_size.sp` scales the first stage by s (NMOS 0.65u*s,
PMOS 1.84u*s), then widens the NMOS alone with the PMOS held at 1.84u.

Bench circuit, schematic netlist (no layout parasitics): an ideal 0-to-100 % ramp of 100 ps on
`a` drives one `an_inv_x1` (the driver); the driver's output, through the 0 V source `VQ`, is
the buffer input `b`; the buffer output `x` drives the inputs of 16 `an_inv_x1` whose outputs
are left open. Delays are taken at 50 % of VDD with `meas tran`: buffer delay from `b` to `x`,
path delay from `a` to `x`. "Rise" and "fall" name the edge of `x` (and of `b`, the buffer being
non-inverting). Input capacitance is the charge through `VQ` over one full edge, divided by VDD;
it holds the Miller charge of the first stage, so it is the load the driver sees, not a
small-signal figure.

| s | NMOS (u) | PMOS (u) | buffer rise (ps) | buffer fall (ps) | path rise (ps) | path fall (ps) | input C (fF) |
|---|---|---|---|---|---|---|---|
| 0.5 | 0.325 | 0.92 | 362.2 | 349.2 | 402.7 | 393.1 | 2.73 |
| 0.6 | 0.39 | 1.104 | 332.2 | 316.4 | 375.1 | 362.7 | 3.25 |
| 0.7 | 0.455 | 1.288 | 307.6 | 292.0 | 352.8 | 340.7 | 3.77 |
| 0.8 | 0.52 | 1.472 | 287.8 | 274.4 | 335.2 | 325.2 | 4.29 |
| 0.9 | 0.585 | 1.656 | 271.8 | 261.2 | 321.4 | 314.0 | 4.81 |
| 1.0 | 0.65 | 1.84 | 259.1 | 250.8 | 310.4 | 305.6 | 5.33 |
| NMOS alone | 0.8 | 1.84 | 233.1 | 252.9 | 285.5 | 309.6 | 5.72 |
| NMOS alone | 1.0 | 1.84 | 210.4 | 255.6 | 264.1 | 314.9 | 6.23 |

The rising and falling edges give the same input capacitance to within 0.001 fF.

Run: `taskset -c 4 make buf-size` (which runs
`.venv/bin/python -m char.ngspice build/char/buf_x4_size char/benches/buf_x4_size.sp 'size'`),
ngspice-45, 2026-12-19 21:30 UTC; typical corner (`cornerMOShv.lib mos_tt`), 25 C, VDD 3.3 V,
`tran 1p 11n`. Full output in `build/char/buf_x4_size/run.out`.

## Conclusion

Over s = 0.5 to 1.0 the path delay falls on both edges at every step, so s = 1.0 gives the
least path delay of the sweep on both edges: the notch-free width is itself the best point,
0 ps from it. The delay is still falling at s = 1.0 (from s = 0.9 the mean of the two edges
drops by 9.7 ps), so a wider first stage might be faster still, but the PMOS cannot grow past
1.84u in one finger and no s above 1.0 was simulated.

Widening the NMOS alone helps only the rising edge and slows the falling one: at 0.8u the rising
path is 24.9 ps faster and the falling path 4.0 ps slower; at 1.0u, 46.4 ps faster and 9.3 ps
slower, so its slower edge is 4.5 ps later than the slower edge at s = 1.0. Either width would
also need a notched Activ.

The 11-site cell should take the first stage of the s = 1.0 row: one finger each, the same
widths as the output stage's fingers, no notch. This rests on one schematic simulation at the
typical corner and 25 C with this driver and load; the other corners and the extracted netlist
of the drawn cell have not been simulated.
