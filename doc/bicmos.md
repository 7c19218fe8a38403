# BiCMOS drivers (not built yet)

The BiCMOS drivers are planned in *Anvek: architecture*, section 12, and listed as not built in
`signoff/pending` (`bicmos:*`, `study:hbt_limits`, `study:bicmos_circuits`, `study:bicmos_soa`,
`study:bicmos_table`). This page carries the rules that the part must keep when it is built.

## Rules added before the part is built

- **A 3.3 V receiver restores the driver's level** (second review, case 1, in the review table
  `doc/design_review.rst`). The blocks run on VDDB <= 1.4 V, so a full-swing driver's high
  level is at most 1.4 V, and a 3.3 V row cell does not read it as a 1: `an_inv_x1` at
  VDD = 3.3 V, fed 1.4 V, gives 3.01 V at its output, so it reads the driver's 1 as a 0, and
  draws 64 uA from VDD (the bench's own measurements put the inverter's VIL at 1.40 V and VIH
  at 1.88 V; typical corner, 25 C, on the netlist from `signoff extract`; run
  `make receiver-1p4V` on 2026-12-19). So:
  - each BiCMOS block is followed by a thick-oxide receiver that restores VDDB levels to 3.3 V, and
    a bench row drives, through the load, that receiver at every corner;
  - the table's delay, maximum rate and supply current are taken at the receiver's restored 3.3 V
    output, so that the comparison with `an_buf_x16` compares equal jobs (both ending at a 3.3 V
    level with their 50 % points on the same swing), and the receiver's current is counted.
