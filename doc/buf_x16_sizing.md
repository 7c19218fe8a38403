# an_buf_x16: first-stage NMOS

## Simulated sweep

The output stage of `an_buf_x16` is sixteen `an_inv_x1` wide: PMOS ng=16 w=29.44u l=0.4u, and
NMOS ng=11 w=10.45u l=0.45u, the least equal fingers under the NMOS window's 1.00u that add up
to 16 x 0.65u (R13). The first stage is four PMOS fingers of 1.84u (ng=4 w=7.36u), so the PMOS
row holds the twenty fingers that fit the 36 sites, and the NMOS row leaves room for two or
three first-stage fingers (13 or 14 in all). The bench `char/benches/buf_x16_size.sp` sweeps
that NMOS over two and three fingers of 0.65u to 1.00u, with everything else held.

Bench circuit, schematic netlist (no layout parasitics): an ideal 0-to-100 % ramp of 100 ps on
`a` drives one `an_inv_x1` (the driver); the driver's output, through the 0 V source `VQ`, is
the buffer input `b`; the buffer output `x` drives the inputs of 64 `an_inv_x1` whose outputs
are left open, a fan-out of four to the output stage. At the 5.32 fF that the typical Liberty
gives an extracted `an_inv_x1` input, the load is about 0.34 pF. Delays are taken at 50 % of
VDD with `meas tran`: buffer delay from `b` to `x`, path delay from `a` to `x`. "Rise" and
"fall" name the edge of `x`. The output transition is 10 % to 90 %. Input capacitance is the
charge through `VQ` over one full edge divided by VDD, Miller charge included.

| NMOS fingers | finger (u) | NMOS (u) | buffer rise (ps) | buffer fall (ps) | path rise (ps) | path fall (ps) | x rise (ps) | x fall (ps) | input C (fF) |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 0.65 | 1.30 | 408.7 | 272.0 | 506.7 | 371.6 | 273.7 | 250.1 | 17.58 |
| 2 | 0.75 | 1.50 | 375.1 | 273.5 | 474.5 | 375.7 | 260.7 | 250.3 | 18.06 |
| 2 | 0.87 | 1.74 | 344.4 | 275.4 | 445.4 | 380.5 | 248.9 | 250.4 | 18.64 |
| 2 | 0.95 | 1.90 | 328.0 | 276.6 | 430.1 | 383.8 | 242.8 | 250.5 | 19.02 |
| 2 | 1.00 | 2.00 | 319.0 | 277.4 | 421.9 | 385.8 | 239.5 | 250.6 | 19.26 |
| 3 | 0.65 | 1.95 | 324.0 | 276.9 | 426.5 | 384.5 | 241.7 | 250.5 | 19.09 |
| 3 | 0.75 | 2.25 | 301.1 | 279.2 | 405.6 | 390.5 | 233.3 | 250.7 | 19.79 |
| 3 | 0.87 | 2.61 | 280.0 | 282.0 | 387.1 | 397.7 | 225.9 | 250.9 | 20.63 |
| 3 | 0.95 | 2.85 | 268.8 | 283.9 | 377.5 | 402.6 | 222.1 | 251.1 | 21.19 |
| 3 | 1.00 | 3.00 | 262.6 | 285.1 | 372.4 | 405.6 | 220.1 | 251.1 | 21.54 |

The rising and falling edges give the same input capacitance to within 0.002 fF.

Run: `make buf-x16-size` (which runs
`.venv/bin/python -m char.ngspice build/char/buf_x16_size char/benches/buf_x16_size.sp 'size'`),
ngspice-45, started 2026-12-20 12:05 UTC, 2 min 52 s on one core; typical corner (`cornerMOShv.lib mos_tt`),
25 C, VDD 3.3 V, `tran 1p 11n`. Full output in `build/char/buf_x16_size/run.out`.

## Choice

The first-stage NMOS sets the rising edge of `x` (it pulls Xb down to turn on the output PMOS)
and slows the falling edge a little through its drain and input capacitance. The slower edge of
the path is least near the crossing of the two edges, between 3 x 0.75u (405.6 ps) and
3 x 0.87u (397.7 ps, the least of the sweep). Two fingers, even at the window's 1.00u, leave the
rising path at 421.9 ps or more.

The cell takes three fingers of 0.95u (MN0 ng=3 w=2.85u), the output stage's finger width, so
the fourteen NMOS fingers share one Activ without a step. Its slower edge, 402.6 ps, is 4.9 ps
(1.2 %) over the sweep's least, for 0.56 fF more input capacitance than 3 x 0.87u. This rests
on one schematic simulation at the typical corner and 25 C with this driver and load; the
extracted cell is characterised by `make char` and its transfer curve is judged by signoff at
every corner.
