# BiCMOS drivers

The library has three BiCMOS drivers for the control logic next to `sg13g2_io`. Each takes the row
cells' 3.3 V levels at its inputs and drives its output on the chip's 1.2 V core supply VDDB with
two npn13G2 HBTs, the upper one (Q0) from VDDB and the lower one (Q1) to VSS. A thick-oxide receiver
restores the output to 3.3 V levels.

| block | function | output swing | ports |
|---|---|---|---|
| `bicmos_full` | Y = !A | 0 to VDDB | A, Y, VDDB, VSS |
| `bicmos_nand2` | Y = !(A & B) | 0 to VDDB | A, B, Y, VDDB, VSS |
| `bicmos_totem` | Y = !A | none at VDDB (see below) | A, Y, VDDB, VSS |
| `bicmos_receiver` | Y = A | A at VDDB levels, Y at VDD levels | A, Y, VDDB, VDD, VSS |

Each block's output must carry at least 50 fF, the receiver's input counted. With the receiver
alone on a short wire, the output's kicks carry the upper HBT of `bicmos_full` and the lower HBT
of `bicmos_nand2` past BVCEO's 1.4 V minimum at fast_1p32V_3p6V_m40C.

The blocks exist as schematics (`bicmos/BLOCK.cdl`, with Verilog models beside them). Their layouts
as LEF blocks are not drawn yet, so every row of their sign-off is held on the schematic, and the
layout checks stand in `signoff/pending`.

## Limits of the npn13G2

| limit | value | sense | where it was read |
|---|---|---|---|
| `vce_max` | 1.6 V | model card's SOA limit | `sg13g2_hbt_mod.lib`, model `npn13G2_NX_vbic` |
| `vbe_max` | 1.6 V | model card's SOA limit | same |
| `vbc_max` | 5.1 V | model card's SOA limit | same |
| BVCEO | 1.4 V | minimum (target 1.6 V) | *SG13G2 Process Specification*, section 3.1, NPN13G2_BVCEO |
| BVCBO | 3.8 V | minimum (target 4.8 V) | same, NPN13G2_BVCBO |
| BVEBO | 1.0 V | minimum (target 1.6 V) | same, NPN13G2_BVEBO |
| collector current | 3 mA per emitter | model's valid range (ic < 0.003 Nx A) | `sg13g2_hbt_mod.lib`, header |
| collector current | 3.5 mA | NPN13G2_ICMAX | *SG13G2 Process Specification*, section 3.1 |

The emitter is fixed at 0.07 um by 0.90 um (*SG13G2 Layout Rules*, section 6.1.1, and rule
npn13G2.a, whose minimum and maximum emitter length are both 0.90 um). A larger device is Nx such
emitters in a row, Nx from 1 to 10. The model scales its currents, charges and capacitances with
Nx and its resistances with 1/Nx, and the breakdown voltages do not scale. The process
specification measures each breakdown on one emitter: BVCEO extrapolated from the VCE(IC) curve at
0.3 to 0.75 mA/um2 (measurement A.p), BVCBO with the emitter open at 0.1 uA (A.q), BVEBO with the
collector open at 1 uA (A.r).

ngspice applies the model card's three limits to |VBE|, |VBC| and |VCE|, so a reverse VBE and a
forward VBC count as well.

### Which limit binds

| junction | off, base open | off, base held to the emitter by a MOS | conducting |
|---|---|---|---|
| collector-emitter | BVCEO, 1.4 V | `vce_max`, 1.6 V | BVCEO, 1.4 V |
| emitter-base, reversed | BVEBO, 1.0 V | BVEBO, 1.0 V | not reversed |
| collector-base, reversed | BVCBO, 3.8 V | BVCBO, 3.8 V | BVCBO, 3.8 V |

With the base open, any avalanche current at the collector flows out through the emitter and is
multiplied by the HBT's gain, which is the case that BVCEO measures. BVCEO is taken from the
conducting curve, so it binds a conducting HBT too. A MOS that holds the base to the emitter takes
the avalanche current away from the emitter junction, so the breakdown rises towards BVCBO. The
process specification gives no figure for that state, so the model card's 1.6 V binds there. The
emitter-base and collector-base junctions break down on their own, whatever the third terminal
does, so BVEBO and BVCBO bind in every state. In every case the process minimum is below the model
card, so the minimum binds.

The sign-off rows follow this table. The locked rows hold each block's largest |VCE|, reverse VBE
and |VBC| to the model card. The project adds, for every block, the largest |VCE| while no MOS
holds the base to the emitter against 1.4 V, the reverse VBE against 1.0 V, |VBC| against 3.8 V,
the collector current per emitter against 3 mA, and ngspice's own SOA warnings against none. A base
counts as held while a MOS between base and emitter, or two in series through a net inside the
block, has its gate at least 0.9 V past its source. A path through the output or a supply does not
count, because there the MOS is the base drive or a rail.

## Supply

The blocks run on VDDB, the chip's 1.2 V core supply, at 1.08 to 1.32 V. Every SG13G2 chip next to
`sg13g2_io` has it. It comes into each block on a power pin on Metal3 or above, and the block has
no VDD pin, because no stage of the three blocks runs on VDD. The receiver is the one circuit on
both supplies.

An HBT that is off can see the whole supply across its collector and emitter. The lower HBT does
when the output is high, and the upper one when the output is low, under a DC load at the output
and after a power-up. At 1.32 V that stays 0.08 V below BVCEO's minimum and 0.28 V below
`vce_max`. The reverse voltages across the emitter junctions stay near 0 V, because the upper
HBT's base is discharged to the output and not to VSS (a base at 0 V under an output at 1.32 V would
reverse that junction past BVEBO), and the lower HBT's emitter is on VSS.

The 0.08 V margin leaves no room for the inputs' 3.3 V edges. A first version gated the output
stage's MOS directly from the 3.3 V input, as the reference circuits do. When such a MOS turns off,
its channel charge and gate overlap kick the output. At fast_1p32V_3p6V_m40C, with 50 fF and the
receiver at the output and 20 ps input edges, the output fell to -0.25 V, so the upper HBT saw
1.64 V, past `vce_max` and BVCEO. It was still 1.57 V with 100 ps edges, and 1.55 V with
`an_buf_x16` as the driver (scratch runs on 2026-12-20, not kept). So every input now drives only a
first inverter on VDDB, and a second inverter gives the same polarity, so that every gate of the
output stage swings 0 to VDDB. That keeps the kicks to about 0.04 V and costs NMOS drive, because
the output stage's NMOS gates see 1.08 to 1.32 V instead of 3.3 V.

| supply or pin | level |
|---|---|
| VDDB | 1.08, 1.2, 1.32 V (slow, typical, fast) |
| inputs A, B | 0 V and VDD of the row cells: 3.0, 3.3, 3.6 V at the same corners |
| output Y of `bicmos_full` and `bicmos_nand2` | 0 V and VDDB |
| receiver output | 0 V and VDD |

The input supply is the row cells' own at the same process corner, which the locked corners pair
with VDDB (`signoff/bicmos.limits.toml`).

## Circuits

Each input goes through two inverters on VDDB (AN, then AP). The output stage of `bicmos_full` is
as follows.

| device | from, to | gate | size (W/L, um) | job |
|---|---|---|---|---|
| MPA, MNA | AN | A | 9.20/0.40, 3.25/0.45 (5 fingers each) | first inverter |
| MPB, MNB | AP | AN | 3.68/0.40, 1.30/0.45 (2 fingers each) | second inverter |
| MP0 | VDDB, B1 | AP | 1.84/0.40 | upper base drive |
| MN0 | B1, Y | AP | 0.65/0.45 | upper base discharge, to the output |
| MP2 | Y, B2 | AN | 11.04/0.40 (6 fingers) | lower base drive, from the output |
| MN2 | B2, VSS | AN | 0.65/0.45 | lower base discharge |
| MP1 | VDDB, Y | AP | 11.04/0.40 (6 fingers) | full-swing pull-up |
| MN3 | Y, VSS | AP | 1.30/0.45 (2 fingers) | full-swing pull-down |
| Q0 | VDDB, Y | B1 | Nx = 4 | upper HBT |
| Q1 | Y, VSS | B2 | Nx = 10 | lower HBT |

The first inverter sets the input capacitance, 21.2 fF at the typical corner by the table's
measure, which equals `an_buf_x16`'s on its schematic.

The lower HBT's base drive comes from the output through a PMOS gated by AN, so that it works while
the output is above a PMOS threshold. An NMOS from the output gated at VDDB levels would see only
VDDB - VBE, about 0.3 V, on its gate, and the lower HBT then hardly conducts. The lower base
discharge is gated by AN too, so that it is off while the output falls and on from the first moment
of the rise. Gated from B1, as in the reference's circuit, it stayed on through the fall, because
B1 follows the output down, and took the lower HBT's base current.

`bicmos_nand2` has the same output stage in NAND form, with a pair of inverters for each input:
MP0, MP1 and MN2 in parallel for A and B, MN0, MN3 and the two PMOS of the lower base drive in
series. Its pull-up is two 5.52 um PMOS, its lower base drive two 11.04 um PMOS and its pull-down
two 1.95 um NMOS. Q0 has Nx = 6 and Q1 Nx = 8. `bicmos_totem` is `bicmos_full` without MP1 and
MN3, with Q1 at Nx = 4.

### Sizing

`make bicmos-size` varies one device of `bicmos_full` at a time and reruns both benches
(`reports/bicmos_size.md`, run at commit a5c52f4). Its findings set the sizes above:
- MN2's strength hardly shows in delay between 0.3 and 1.95 um (0.02 ns), but with MN2 removed the
  rise takes 70.9 ns at slow_1p08V_3p0V_m40C. A wider MN2 costs margin on the unheld |VCE|
  (1.337 V at 0.3 um, 1.383 V at 1.3 um). It stays at 0.65 um, the row cells' least NMOS, for
  1.355 V.
- MP2 at 14.72 um breaks the 3 mA peak current per emitter, so 11.04 um is the widest that keeps
  it. Q1 has ten emitters, because eight read 2.90 mA per emitter.
- MP1 at 14.72 um is faster again (11.6 against 13.9 ns rise at slow_1p08V_3p0V_m40C in the
  d0aac3d run), for a third more width. It stays at 11.04 um.
- MN3 at 1.95 um falls faster but leaves the unheld |VCE| at 1.389 V, and at 0.65 um the fall
  misses its row at slow_1p08V_3p0V_m40C.
- MN0 removed makes the rise faster and breaks no row, but leaves Q0's base open whenever the
  output is low. It is kept.

The receiver makes the inverse of its input with an inverter on VDDB and feeds both to a
cross-coupled level shifter on VDD, whose 3.9 um NMOS win over 0.3/0.6 um PMOS loads with VDDB on
their gates. An inverter on VDD buffers the result.

### Totem pole

`bicmos_totem` has no swing worth the name. Its output rises until the upper HBT's VBE has fallen
to what the remaining current needs, and falls until the lower HBT's base drive runs out, and the
two ends overlap. After 100 ns at 1 pF the output moves 0.09 V at the typical corner and none at
fast_1p32V_3p6V_m40C or slow_1p08V_3p0V_m40C. Only at 125 C does it reach 0.3 to 0.8 V. This is
the result of VDDB - 2 VBE below 0 V, listed in `signoff/pending`, and not designed away.

## Safe operation

Each block's bench `soa_BLOCK` (`bicmos/soa.py`) runs, at every corner, a DC sweep of each input
and of all inputs together, a transient at 2 ns period with 20 ps edges into 50 fF, a transient
with whole swings into 5 pF, ramps of VDDB and of VDD from 0 V in 1 ns and in 100 ns with the inputs
low and high, and a 1 kOhm load at the output to VSS and to VDDB with the inputs low and high. It
takes every HBT's terminals from the netlist it is given, so it reads the extracted netlist in the
same way once the layout exists.

The bench leaves the receiver off the output, so that the 50 fF run is at the least load allowed.
It prints every figure once for each HBT, so that each row judges both.

Largest figures over every run, HBT and corner (`signoff run signoff/bicmos.toml` at commit
a5c52f4, 8 cores, 2026-12-20, SIGNOFF OPEN):

| block | \|VCE\| | \|VCE\| unheld | reverse VBE | \|VBC\| | IC per emitter | SOA warnings |
|---|---|---|---|---|---|---|
| `bicmos_full` | 1.355 V | 1.355 V | 0.143 V | 1.422 V | 2.37 mA | 0 |
| `bicmos_nand2` | 1.357 V | 1.322 V | 0.192 V | 1.468 V | 2.26 mA | 0 |
| `bicmos_totem` | 1.320 V | 1.152 V | 0.262 V | 1.320 V | 2.56 mA | 0 |
| bound | 1.6 V | 1.4 V | 1.0 V | 3.8 V | 3 mA | 0 |

With at least 50 fF on the output, every HBT stays below 1.4 V collector to emitter at every
corner and temperature, held or not, so no row relies on the held state. The largest |VCE| of
`bicmos_full`, 1.355 V at fast_1p32V_3p6V_m40C, is the output's kick below 0 V as the MOS
pull-down turns off, 45 mV short of BVCEO's minimum. A transient at the highest rate is 2 ns a
period, faster than any block's maximum rate in the table.

## Delay through the receiver

Each block's bench `path_BLOCK` (`bicmos/path.py`) drives 1 pF and the receiver, with 50 ps input
edges and 100 ns half periods. Its rows hold the output's swing after 100 ns to 0.9 VDDB, every
input vector read correctly by the receiver in DC, and the delays from the input's 50 % point to
the receiver output's.

| block | rise, typical | fall, typical | rise, slowest corner | fall, slowest corner | bound |
|---|---|---|---|---|---|
| `bicmos_full` | 4.67 ns | 2.87 ns | 13.9 ns | 15.6 ns | 25 ns |
| `bicmos_nand2` | 7.12 ns | 2.42 ns | 24.1 ns | 17.5 ns | 40 ns rise, 30 ns fall |

The slowest corner is slow_1p08V_3p0V_m40C for both. Figures from the same run as the safe-operation
table.

## Against an_buf_x16

`make bicmos` runs each block and `an_buf_x16` over 0.05, 0.2, 1 and 5 pF at the typical corner
and at slow_1p08V_3p0V_125C (`doc/bicmos_table.md`, generated by `bicmos/table.py` at commit
a5c52f4). Both paths end at a 3.3 V gate's output: the receiver after a block, `an_inv_x1` after
the buffer. Every netlist is a schematic, and the inputs have equal capacitance.

| load | `bicmos_full` delay | `an_buf_x16` delay | `bicmos_full` power | `an_buf_x16` power |
|---|---|---|---|---|
| 0.05 pF | 1.77 ns | 0.18 ns | 0.65 uW | 2.21 uW |
| 1 pF | 4.68 ns | 0.51 ns | 2.21 uW | 12.5 uW |
| 5 pF | 14.2 ns | 1.76 ns | 8.42 uW | 56.5 uW |

Typical corner; power at a 1 MHz toggle, receiver and load included. No block beats `an_buf_x16`
in delay at any load or either corner, so there is no load at which BiCMOS wins on speed. It wins
on power at every load, by 3.4 times at 0.05 pF and 6.7 times at 5 pF, because the load swings
1.2 V instead of 3.3 V.

The reference's claim does not carry over. *Digital Electronics, 14. BiCMOS Technology*, section
"Propagation time", credits the BiCMOS inverter with a charging current (beta + 1) times its MOS
current, and section "Dissipated power" finds it better than CMOS for large capacitive loads.
*Applied Electronics II: BiCMOS Technology*, section "Advantages of BiCMOS technology", claims
greater speed than CMOS alone with large capacitive loads. The lecture's example runs on 5 V, where
the HBTs carry the output over VDD - 2 VBE, about 3.6 V. At VDDB, VBE at 1 mA is 0.78 to 0.94 V of a
1.08 to 1.32 V supply (one npn13G2 of Nx = 1 at VCE = 1 V, a scratch run on 2026-12-20). So the
upper HBT drives a rise only up to VDDB - VBE, 0.14 to 0.54 V over the corners, the lower one
drives a fall only while its PMOS base drive conducts, and MOS whose gates see VDDB do the rest.
The power claim holds here, for the smaller swing rather than the HBTs.

`tests/test_bicmos_table.py` checks the delay and current at 5 pF by hand: the delay from the
input to the driver's mid-supply point against C dV / I with the output current measured in the
same run, within 30 %, for `bicmos_full` and `an_buf_x16` on both edges. It also holds each
driver's supply current at 5 pF to the load's charge once a period, C V f (6.0 uA from VDDB for a
block, 16.5 uA from VDD for the buffer, against 6.18 and 17.1 uA in the table). Half or double the
current fails either check.

## Discharge fault

The fault `bicmos_discharge` (`tests/faults/bicmos_discharge.patch`) removes MN2 from
`bicmos_full`. The lower HBT's base then keeps its charge from the fall, and the HBT sinks current
against the pull-up through the whole rise. The rise row fails with 70.9 ns against 25 ns at
slow_1p08V_3p0V_m40C, and at four of the five corners (the signoff run at a5c52f4). Removing the
upper HBT's discharge device MN0 instead fails no row (see Sizing).

## Receiver rule

A 3.3 V row cell does not read VDDB levels. `an_inv_x1` at VDD = 3.3 V, fed 1.4 V, gives 3.01 V at
its output, so it reads the driver's 1 as a 0, and draws 64 uA from VDD. The bench's own
measurements put the inverter's VIL at 1.40 V and VIH at 1.88 V (typical corner, 25 C, on the
netlist from `signoff extract`, run `make receiver-1p4V` on 2026-12-19). So every block is followed
by `bicmos_receiver` in every bench, and the table's delay, maximum rate and supply current are
taken at the receiver's 3.3 V output, the receiver's current counted.
