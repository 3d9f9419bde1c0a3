# Central cells

The rectifier is built from two cells that repeat through the whole design. The MOS resistor unit turns a voltage about its null into a current and back, and the core mirror copies a half-wave current from a diode into the summing node. Both are drawn from one sizes file, so the schematic netlist (templates/cells), the Magic generator (layout/) and the benches always agree. Until the sizing engine exists, that file is spec/starting_sizes.yaml.

## MOS resistor unit

The unit is a pair of saturated nfet_01v8 devices. MA1 runs from VDD to X with its gate and drain on VDD, and MA2 runs from X to VSS with its gate and drain on X. Forced from outside, X draws a current that is zero at the null (VDD/2) and grows on both sides, with the secant resistance R = 1/(2K VDT) of the paper's equation (1).

MA1 sits in an isolated p-well over deep n-well with its body tied to X. With the body on ground instead, the null falls to about 0.82 V and the two sides differ by 6% at 27 C, because MA1's threshold then rises with X while MA2's does not. With the body on its source the pair is symmetric, which is what lets the output resistor invert the input resistor exactly.

| port | use |
|---|---|
| VDD | supply, drain and gate of MA1, n-well ring of the deep n-well |
| VSS | ground, source of MA2, substrate ring |
| X | resistor node, and tap of MA1's isolated p-well |

The starting unit is W/L = 1.36/4 um. The resistor bench on the schematic gives 20.08 kOhm at W = 1.35 um and 19.76 kOhm at 1.37 um (tt, 27 C), so 1.36 um sits close to the 20 kOhm target. Finger widths must be whole multiples of 10 nm, because the kit's generator centres each finger on the 5 nm grid and would otherwise draw a wider device than the schematic has.

The layout places MA1 inside a p+ ring on X (the isolated p-well's tap), surrounded by the deep n-well and its n+ ring on VDD. MA2 sits beside it in the substrate inside a p+ ring on VSS, and only VSS taps the substrate. X runs on metal2 across the full cell height so that copies placed side by side can be joined. Copies abut in the same orientation, but mirrored or stacked copies bring two deep n-wells closer than the kit's 6.3 um spacing and need a gap or one merged deep n-well.

## Core mirror

M19 is the diode and M20 the output of each half's core. They are drawn as a two-row common-centroid array, row 1 as D A B D and row 2 as D B A D, where A is one unit of M19, B one unit of M20 and D a dummy with every terminal on VSS. The array sits in a p+ guard ring on VSS. A metal2 channel between the rows carries IN, OUT and VSS, and the gate bars sit on the outer side of each row.

| port | use |
|---|---|
| IN | diode input, gates of M19 and M20 |
| OUT | output, drains of M20 |
| VSS | ground, sources, dummies and guard ring |

The starting core is 1:1, each side two units of two fingers at W/L = 2/4 um per finger. The generator refuses M19 and M20 of different sizes or an odd unit count, because the pattern is then no longer common centroid.

## Layout rules

layout/check_rules.py reads each GDS, extracts its devices and nets from the geometry, and checks what layout/rules.yaml expects of every group. The centroid of each drain class must lie within 0.05 um of the group's centre, each row of a matched group must end in a dummy at both sides, and each group must sit inside a closed tap ring of the stated type on the stated net. `make check-layout` runs it, and `make test` runs it before the sign-off run.

A device is one gate (poly over diffusion), so a two-finger unit counts as two devices. A device belongs to a group when its gate is on the group's gate net and one of its diffusions is on the source net, and its other diffusion names its drain class. A dummy has gate, source and drain on one net, or its gate on one of its own diffusions and no group. Net names come from the port labels.

| key | meaning |
|---|---|
| tolerance_um | largest distance from a drain class's gate-area centroid to the group's centroid (0.05 um, may be set per group) |
| row_tolerance_um | spread in y of the gate centres of one row (0.1 um) |
| cells.CELL.groups | the matched groups of a cell, each with name, kind (nfet or pfet), gate and source nets |
| classes | the drain nets expected in the group |
| centroid, dummies | on by default for two or more classes |
| ring | one or more rings, each a tap type (p or n) and a net |

The script exits with 0 when every check of every cell holds, 1 when a check fails or a layout can't be read, and 2 when the rules file can't be used. A missing or open ring is reported as "no closed guard ring".

## Benches

Both benches run at every locked corner on the extracted cells, and on the schematic with `signoff sim --schematic`. Their inputs are kept in tests/cases.

| bench | stimulus | figures |
|---|---|---|
| resistor_dc | X swept from 0.6 to 1.2 V in 1 mV steps | null_v, r_pos_kohm and r_neg_kohm (secant at null +/- 100 mV), resistance_mismatch_pct |
| mirror_ratio | 1, 5 and 10 uA into IN, OUT held at V(IN) | ratio_error_1u_pct, ratio_error_5u_pct, ratio_error_10u_pct, ratio_shift_300mv_pct |

The project rows hold resistance_mismatch_pct = |r_pos - r_neg| / mean to at most 0.5%, and each ratio error |I(OUT)/I(IN) - 1| to at most 0.5%. These figures are magnitudes on purpose. A signed error under a lone maximum would pass however far it fell below zero, so every error figure of this project is printed as a magnitude, the worst over both halves and both polarities where there are two. The tests run the mirror bench with M20 1% wider and 1% narrower than M19 and check that both fail the row (0.4% wider stays inside it), and run the resistor bench with MA1 10% wider than MA2 and the other way round, which give the same positive figure.

The mirror bench holds OUT at V(IN) with a VCVS of the bench, so that M19 and M20 see the same drain voltage and only the mirror's own error is measured. With OUT at a fixed 0.9 V the drain-voltage difference alone gave 0.5 to 0.64% at 10 uA and 125 C, and a PMOS diode load gave -0.69 to -0.97%, which would have been the bench's error and not the mirror's. ratio_shift_300mv_pct is the signed ratio change with OUT 0.3 V above V(IN) at 10 uA. It has no row and shows the output conductance that the rectifier's own drain-voltage matching must deal with.

The resistor row is also judged on 30 Monte Carlo samples, because each side is measured about the unit's own null and mismatch moves the null rather than the symmetry. The mirror rows are judged on nominal devices only. Its mismatch spread (table below) is larger than 0.5% at every current, and the gain trim is there to absorb it, so mirror mismatch is judged by the rectifier's asymmetry rows with their 30 samples.

## Second simulations

tests/test_benches.py runs both benches directly in ngspice at tt, 27 C, on the schematic, and compares them with plain DC sweeps. The resistor bench on a W/L 1/4 unit gives 28.30 kOhm on both sides with the null at 0.900 V, and the architecture's probe deck (kept in tests/fixtures) gives the same. The mirror's shift figure (+1.056%) agrees with a sweep of the two devices apart, and so does the matched-drain error (both under 1e-4%).

## Measured figures

The sign-off run of this release (`signoff run signoff/rectifier.toml`, extracted netlists with wiring capacitance) gave these figures. The ratio errors at nominal devices are below 1e-9% at every corner, and resistance_mismatch_pct is 0 at every corner.

| corner | null_v (V) | r_pos_kohm = r_neg_kohm | ratio_shift_300mv_pct |
|---|---|---|---|
| tt | 0.900 | 19.92 | +1.056 |
| tt_cold | 0.900 | 16.72 | +1.227 |
| tt_hot | 0.900 | 24.38 | +0.932 |
| ss_cold | 0.900 | 18.53 | +1.205 |
| ss_hot | 0.900 | 26.23 | +0.912 |
| ff_cold | 0.900 | 15.17 | +1.250 |
| ff_hot | 0.900 | 22.72 | +0.954 |

RA therefore spans 0.76 to 1.32 times its tt value, close to the 0.77 to 1.31 that the architecture's probe gave for W/L 1/4.

Mismatch at tt, from `signoff sim signoff/rectifier.toml BENCH --corner tt --samples 300` on the extracted cells:

| figure | range over 300 samples | sigma of the printed figure |
|---|---|---|
| null_v | 0.8959 to 0.9035 V | 1.25 mV |
| r_pos_kohm | 19.77 to 20.11 | 0.063 |
| resistance_mismatch_pct | 0 to 0.042 | 0.008 |
| ratio_error_1u_pct | 0.011 to 5.86 | 1.15 |
| ratio_error_5u_pct | 0.003 to 3.88 | 0.76 |
| ratio_error_10u_pct | 0.001 to 2.88 | 0.56 |

The layouts measure 95.90 um2 (mos_resistor) and 326.98 um2 (core_mirror), with 19.0 fF and 28.7 fF of extracted wiring capacitance.
