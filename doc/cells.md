# Central cells

The rectifier is built from two cells that repeat through the whole design. The MOS resistor unit turns a voltage about its null into a current and back, and the core mirror copies a half-wave current from a diode into the summing node. Both are drawn from one sizes file, build/sizing/sizes.json, so the schematic netlist (templates/cells), the Magic generator (layout/) and the benches always agree. The sizing engine writes it from spec/rectifier.yaml (Sizing), and `make SIZES_SRC=...` builds from a sizes file of one's own instead.

Every device line of the netlists carries its drain and source areas and perimeters (ad, as, pd, ps), worked from the finger geometry of the kit's Magic device generator that draws the layouts. A device of nf fingers has nf + 1 diffusion strips, 0.29 um long for any length of 0.185 um or more, with the drain on both ends when nf is even. The perimeters include the gate edges, as the kit's models (perimeter mode 1) and Magic's extraction count them. So a schematic run counts the same junction capacitance as the engine and the extracted netlist, and tests/test_diffusion.py compares the rendered values with Magic's extraction of both drawn cells.

The sizes check holds every rule that the generators hold, so a size that can't be drawn stops `make` with one line before any netlist or layout is written. Besides the kit's minimum width and length and the 10 nm finger grid, it refuses these:

| rule | reason |
|---|---|
| MA1 and MA2 are nfet_01v8 | the resistor's isolated p-well and rings are drawn for that device |
| M19 and M20 are an nfet and match in model, W, L, fingers and units | the core sits in a p+ ring on VSS, and unequal halves can't share one centroid |
| M19 and M20 have an even number of units | the two rows must mirror each other |
| no finger has both W and L over 28 um | the kit's Magic generator never returns for such a device |

The generators keep the same refusals for callers that bypass the check, and refuse to run when Magic has not loaded the sky130A technology.

## MOS resistor unit

The unit is a pair of saturated nfet_01v8 devices. MA1 runs from VDD to X with its gate and drain on VDD, and MA2 runs from X to VSS with its gate and drain on X. Forced from outside, X draws a current that is zero at the null (VDD/2) and grows on both sides, with the secant resistance R = 1/(2K VDT) of the paper's equation (1).

MA1 sits in an isolated p-well over deep n-well with its body tied to X. With the body on ground instead, the null of a 1/4 um unit falls to about 0.82 V (the architecture's probe deck, second simulations below) and the two sides no longer match, because MA1's threshold then rises with X while MA2's does not. With the body on its source the pair is symmetric, which is what lets the output resistor invert the input resistor exactly.

| port | use |
|---|---|
| VDD | supply, drain and gate of MA1, n-well ring of the deep n-well |
| VSS | ground, source of MA2, substrate ring |
| X | resistor node, and tap of MA1's isolated p-well |

The current-level study sizes RA = 5 kOhm at tt 27 C for the default specification, the level nearest to its budgets, which gives two fingers of W/L = 4.86/8 um (Sizing, Current level). The first cells used 1.36/4 um for 20 kOhm, and tests/cases/sizes_starting.yaml keeps those sizes for the tests. RB and the VREF replica are sized too, and will be drawn by the same generator. Finger widths must be whole multiples of 10 nm, because the kit's generator centres each finger on the 5 nm grid and would otherwise draw a wider device than the schematic has.

The layout places MA1 inside a p+ ring on X (the isolated p-well's tap), surrounded by the deep n-well and its n+ ring on VDD. MA2 sits beside it in the substrate inside a p+ ring on VSS, and only VSS taps the substrate. X runs on metal2 across the full cell height, east of MA1's ring.

### Placing copies together

The rectifier needs several resistor units, so we checked how two copies can abut. The abutment study places two copies at Magic's bounding box of the cell with no gap, runs Magic's full DRC deck (`drc(full)`, Magic 8.3.629) on a flat copy of each arrangement and measures the gaps between the facing layers in the GDS. It runs outside CI (studies/abutment_drc.tcl and studies/abutment_gaps.py, commands in the Studies README). The lone cell is clean. Only copies side by side in the same orientation are clean, and there the X strips don't meet, so X must be joined by the next level up. The engine's 4.86/8 um unit and the first cells' 1.36/4 um unit behave alike. The DRC columns give the number of error areas that Magic reports, and a long violation counts as several areas.

| arrangement | DRC, 4.86/8 um unit | DRC, 1.36/4 um unit | gap that fails | X joined |
|---|---|---|---|---|
| side by side, same orientation | clean | clean | none | no |
| stacked, same orientation or flipped top to bottom | 1 dnwell.3 | 1 dnwell.3 | deep n-wells 0.80 um apart | yes |
| mirrored, MA1 facing MA1 | 1 dnwell.3 | 1 dnwell.3 | deep n-wells 0.80 um apart | no |
| mirrored, MA2 facing MA2 | 39 diff/tap.3 | 19 diff/tap.3 | p+ rings 0.26 um apart | no |

These are known limits for the whole layout. Each deep n-well sits 0.4 um inside the cell edge, so any two copies whose deep n-wells face each other need 5.5 um more room or one merged deep n-well, and mirrored copies that face at MA2 need a gap of their own. Neither fix has been drawn or run yet. Magic's DRC keeps no psdm layer, so the psdm gap of the MA2-facing case (0.01 um in the GDS) is only measured by the gaps study and no deck has checked it. Note that Magic's bounding box is 5 nm wider than the GDS's on the MA2 side, because Magic derives a p-well there when it reads the GDS. Copies abutted at the GDS's own box have their p+ rings 0.25 um apart and their psdm shapes touching.

## Core mirror

M19 is the diode and M20 the output of each half's core. They are drawn as a two-row common-centroid array, row 1 as D A B D and row 2 as D B A D, where A is one unit of M19, B one unit of M20 and D a dummy with every terminal on VSS. The array sits in a p+ guard ring on VSS. A metal2 channel between the rows carries IN, OUT and VSS, and the gate bars sit on the outer side of each row.

| port | use |
|---|---|
| IN | diode input, gates of M19 and M20 |
| OUT | output, drains of M20 |
| VSS | ground, sources, dummies and guard ring |

The core is 1:1. The study sizes it with the current level, and for the default specification each side is two units of four fingers at W/L = 0.5/4 um. The first cells' core was two units of two fingers at 2/4 um.

### Gain trim

Each half's gain is trimmed by steering current rather than by switching gates on the diode node. Two more fingers of M20's own finger (M20T, gate on BP or BN) feed node T, and T feeds 32 equal low-VT cascodes. One cascode always goes to a dump at VDD, and the code's bits steer groups of 1, 2, 4, 8 and 16 to S or to the dump, so code c sends c / 32 of M20T's current to S and the main signal current passes no switch. Each group is a pair of cascode sets on the gate lines GS and GD, and two NMOS switches a line put it on VCT or on VSS, so every cascode is on at every code and only the drain changes. VCT is a standard-VT diode of eight 0.42/16 um fingers on eight 250 nA bias units from IBIAS, so T rises with temperature as M20T's saturation voltage does, and the line takes back quickly the charge that the gate lines draw as they switch. The trim is drawn in the rectifier's schematic only (templates/cells/rectifier.spice.j2), with the code pins on DC levels at the nominal code until the calibration loop exists.

| device | per half | job |
|---|---|---|
| M20T | two fingers of M20's finger, gate on the diode node | trim current into T |
| MCD | one cascode (nfet_01v8_lvt, 4/4 um), gate on VCT | the share that always goes to the dump |
| MCS, MCK | 31 cascodes each to S and to VDD, gates on GS0..4 and GD0..4 | steer each bit's group |
| MTIP, MTIN | an inverter a bit | TRIMB from TRIM |
| MTSU, MTSD, MTDU, MTDD | four NMOS switches a bit | GS on VCT when the bit is 1, GD on VCT when it is 0, the other on VSS |
| MTB1 to MTB4 | shared | eight bias units into the VCT diode |

The cascodes run in weak inversion, and those at the dump (drain at VDD) carry more than those at S by their DIBL, so the code curve bows and the steps grow with the code. With 1 um cascodes the largest step reached 0.79% at ff -40 C on the whole rectifier, and at 4 um it is 0.68% (trim_codes bench, scratch netlists of the first splitter sizes). The trim_codes bench measures every code of each half at every corner, and its rows hold the largest step to 0.75% and every step rising. The Gain trim document gives its figures and the trim's matching.

## Layout rules

layout/check_rules.py reads each GDS, extracts its devices and nets from the geometry, and checks what layout/rules.yaml expects of every group. The centroid of each drain class must lie within 0.05 um of the group's centre, each row of a matched group must end in a dummy at both sides, and each group must sit inside a closed tap ring of the stated type on the stated net. `make check-layout` runs it, and `make test` runs it before the sign-off run.

A device is one gate (poly over diffusion), so a two-finger unit counts as two devices. A device belongs to a group when its gate is on the group's gate net and one of its diffusions is on the source net, and its other diffusion names its drain class. A dummy has gate, source and drain on one net, or its gate on one of its own diffusions and no group. Net names come from the port labels.

| key | meaning |
|---|---|
| tolerance_um | largest distance from a drain class's gate-area centroid to the group's centroid (0.05 um, may be set per group); the distance is rounded to 1e-6 um, so an offset exactly at the tolerance passes |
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
| resistor_dc | X swept from 0.6 to 1.2 V in 1 mV steps | null_v, r_pos_kohm and r_neg_kohm (secant at null +/- 100 mV), signed_mismatch_pct, resistance_mismatch_pct |
| mirror_ratio | 1, 5 and 10 uA into IN, OUT held at V(IN) | signed_error_1u_pct and ratio_error_1u_pct, the same at 5u and 10u, ratio_shift_300mv_pct |

signed_mismatch_pct is (r_pos - r_neg) / mean and each signed_error is I(OUT)/I(IN) - 1, both in percent. The project rows judge their magnitudes, resistance_mismatch_pct and ratio_error, each to at most 0.5%. A signed error under a lone maximum would pass however far it fell below zero, so every error figure that a row judges is a magnitude, the worst over both halves and both polarities where there are two. The signed figures are printed for the mismatch spread, which is always quoted as the signed sigma.

The mirror bench holds OUT at V(IN) with a VCVS of the bench, so that M19 and M20 see the same drain voltage and only the mirror's own error is measured. With OUT at a fixed 0.9 V the drain-voltage difference alone gives +0.50 to +0.64% at 10 uA and 125 C on the first cells' 2/4 um core, and +1.67 to +2.11% on the drawn 2/1 um core (studies/mirror.py drain), which would be the bench's error and not the mirror's. A PMOS diode load gave -0.69 to -0.97% on the first core, in a short deck that is not kept. ratio_shift_300mv_pct is the signed ratio change with OUT 0.3 V above V(IN) at 10 uA. It has no row and shows the output conductance that the rectifier's own drain-voltage matching must deal with.

The resistor row is also judged on 30 Monte Carlo samples, because each side is measured about the unit's own null and mismatch moves the null rather than the symmetry.

## Second simulations and test cases

tests/test_benches.py runs both benches directly in ngspice at tt, 27 C, on the schematic, and compares them with plain DC sweeps or a hand calculation.

| case | what it is compared with |
|---|---|
| resistor at W/L 1/4 | the architecture's probe deck (kept in tests/fixtures), body on source: 28.30 kOhm on both sides, null 0.900 V |
| resistor at W/L 1/4 with MA1's body on VSS | the same probe, body at ground: r_pos 34.21 and r_neg 32.21 kOhm, +6.03%, each within 1% |
| resistor with MA1 10% wider, and with MA2 10% wider | the same magnitude, with opposite signs |
| core mirror at the starting sizes | a sweep of the two devices apart: the shift figure (+1.056%) and the matched-drain error (under 1e-4%) |
| core mirror with 50 nA drawn from IN, and from OUT | the hand value -/+ 50 nA / I: 5% at 1 uA, 1% at 5 uA, 0.5% at 10 uA, each within 1% |
| core mirror with M20 1% wider, and 1% narrower | every figure outside the row, with the sign of the change |
| core mirror with M20 0.4% wider | every figure inside the row |

## Measured figures

The sign-off run of this release (`signoff run signoff/rectifier.toml`, extracted netlists with wiring capacitance, the engine's two-finger 4.86/8 um unit and 2/1 um core) gave these figures. The ratio errors at nominal devices are below 1e-9% at every corner, and resistance_mismatch_pct is 0 at every corner.

| corner | null_v (V) | r_pos_kohm = r_neg_kohm | ratio_shift_300mv_pct |
|---|---|---|---|
| tt | 0.900 | 4.98 | +2.666 |
| tt_cold | 0.900 | 3.93 | +2.873 |
| tt_hot | 0.900 | 6.41 | +2.536 |
| ss_cold | 0.900 | 4.19 | +2.811 |
| ss_hot | 0.900 | 6.68 | +2.462 |
| ff_cold | 0.900 | 3.70 | +2.940 |
| ff_hot | 0.900 | 6.16 | +2.618 |

RA therefore spans 0.74 to 1.34 times its tt value, close to the 0.77 to 1.31 that the architecture's probe gave for W/L 1/4.

Mismatch at tt comes from `signoff sim signoff/rectifier.toml resistor_dc --corner tt --samples 300` and the same for mirror_ratio, on the extracted cells. Each sigma is the signed sigma over the 300 samples.

| figure | signed sigma | mean |
|---|---|---|
| null_v | 0.299 mV | 0.9000 V |
| r_pos_kohm over its mean | 0.071% | 4.981 kOhm |
| signed_mismatch_pct | 0.0034% | +0.0001% |
| signed_error_1u_pct | 5.65% | +0.31% |
| signed_error_5u_pct | 4.23% | +0.19% |
| signed_error_10u_pct | 3.40% | +0.14% |

Every one of the 300 resistor samples holds resistance_mismatch_pct under 0.5% (largest 0.010%), which the resistor_symmetry_mismatch row checks on 30 of them. The mirror's sigma is well over 0.5% at every current, so its rows are judged on nominal devices only and its mismatch is left to the gain trim and the rectifier's asymmetry rows with their 30 samples. The small core costs matching (the first cells' 2/4 um core gave 1.94, 1.27 and 0.94%), which the study trades against the charge at its diode node.

The layouts measure 389.58 um2 (mos_resistor) and 116.03 um2 (core_mirror), with 69.5 fF and 9.4 fF of extracted wiring capacitance. The core's short length makes its output shift by about 2.7% for 300 mV of drain voltage. The same bench gives +0.65% at tt on a schematic 1/4 um core, an earlier choice of the study (studies/mirror.py shift).
