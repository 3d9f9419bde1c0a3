# Input path

The input path turns VIN into the two half-wave currents that feed the cores. An OTA holds node A at VIN, node A drives the input resistor RA to VREF, and copies of the devices that drive node A carry RA's current IR into BP (positive half) or BN (negative half). The engine sizes every device of it at the current level that the study picked, compares the two feeds of the architecture and draws the one that comes nearest to the budgets, which for spec/rectifier.yaml is the class-AB feed below. The netlist is templates/cells/input_path.spice.j2 (cell `input_path`, schematic only until the whole rectifier is laid out).

| port | direction | use |
|---|---|---|
| VIN | input | signal, referred to VREF = VDD / 2 |
| A | output | follower node, drives RA |
| BP, BN | output | diode nodes of the positive and negative cores |
| IBIAS | input | reference current into the bias diode (2 uA) |
| ICLP, ICLN | input | clip control currents of the two halves |
| VDD, VSS | supply | 1.8 V |

## Devices

| group | devices | job |
|---|---|---|
| bias | MBI1 (diode, 8 fingers of 2/4 um), MBI2, MBI3 (PMOS line PB), MBI4 to MBI6 | one unit is IBIAS / 8; MBI4 feeds the NMOS control stack (VBN), MBI5 sinks the PMOS stack (VBP), MBI6 biases the OTA cascodes (VCP) |
| OTA | MO1, MO2 (nfet_01v8_lvt pair, four fingers of 4/2 um), MO3 (tail), MO4 to MO7 (pfet_01v8_lvt, two fingers of 4/4 um) with cascodes MO4C to MO7C (cascode gate from the diode MO10), MO8/MO9 (plain NMOS mirror, eight fingers of 8/4 um) | symmetrical OTA; MO6C sources the copy of MO2's current into Y, MO9 sinks the copy of MO1's from X |
| drive | M2 (nfet sink, gate X), M3 (pfet source, gate Y) | each carries one half of IR over a small idle current (the replicas are scaled for 50 nA, and the idle currents of the drawn path are given under Runs of the drawn path) |
| class-AB control | MC1 (nfet, gate VBN) and MC2 (pfet_01v8_lvt, 2/0.5 um, gate VBP) from Y to X; replica stacks MC3/MC4 and MC5/MC6 | a Monticelli pair: it keeps the product of the two drive currents near the quiescent one, so the idle device never shuts off |
| feeds | M6 (copy of M3 into BP), M7 (copy of M2) into the PMOS mirror M8/M9 (into BN) | the copies feed the cores directly; no IQ is subtracted |
| catch | per half: MK1 (nfet follower from VDD into BP), MKA1 (nfet_01v8_lvt sense, gate on BP, drain on MK1's gate), MKL1 (PMOS load from PB) | a two-transistor amplifier holds the node 125 mV below the core's VGS at 50 nA (tt) while the core is off |
| clip control | MCL1/MCL2 from ICLP, MCL3/MCL4 from ICLN | diode and copy; each copy sinks its control current from BP or BN |
| compensation | CM1 (A to X) and CM2 (A to Y), MIM capacitors (cap_mim_m3_1) | Miller compensation of the follower's loop, 2 pF each (31.62 um square) |

The OTA's input pair is low-VT because a standard-VT pair leaves its tail too low at ss -40 C with VIN 150 mV under VREF. Its PMOS loads are low-VT too, and wide-swing cascoded, so that the pair's drains stay high at the same corner. At ff 125 C a low-VT load at 4/2 um leaves its cascodes no room (MO4C 3 mV out of saturation for any length of MO10), so the loads are 4/4 um. The NMOS mirror MO8/MO9 is not cascoded. X sits near 0.2 V at 125 C while M2 idles, and an NMOS cascode under X left MO9's cascode out of saturation there. M2 and M3 are sized so that each reaches 1.3 times the largest half current at every corner with X at most 0.75 V and Y at least 0.5 V. The control pair's replica stacks set its gate lines from one bias unit each, with the M2 and M3 replicas scaled to the quiescent current. M3 idles with Y only 0.84 V above VSS at ss -40 C, so MC2 is a wide, short low-VT device: VBP is Y less MC2's source-gate voltage, and it must leave MBI5 saturated. The engine checks MBI4 and MBI5 with the other devices.

## Feed comparison

A feed's DC error is what its copy puts into its core at VREF +/- 10 mV beyond what IR asks, once the gain that the same feed shows at VREF +/- 100 mV is taken out (the trim removes a gain error). The reference is RA's own current, so the OTA's offset is budgeted apart. The feed of the idle half counts what it drives forward into its core. Both feeds are worked at every corner from the gm/ID tables, with the limit of 25 nA and the headroom at ss -40 C.

- Class A (IQ = 1.3 times the largest half current, M2 under a cascode held at the catch level) leaves an error of about 1.9 uA at ff 125 C. The IQ sources and the copies sit at different drain voltages (node A near 0.9 V, BP and BN 0.2 to 0.45 V), and 0.1% of 26 uA is already 26 nA.
- Class AB (quiescent 50 nA, drive length 2 um) leaves 44.3 nA at ff 125 C on the negative feed, mostly the idle device's current and the drain-voltage difference of M9 against M8. Its headroom at ss -40 C is 1 mV on MC1.

Neither closes, so the engine draws the nearest, class AB. The numbers above are from `breve-sizer size spec/rectifier.yaml` of this release, and Sizing (Input path) has the per-corner tables.

## Loop and ranges

The follower's loop runs from the OTA through X and Y (tied by the control pair) to M2 and M3 and back from node A to MO2. Node A is loaded by RA's two devices, the isolated p-well junction to deep n-well (11 fF, the kit's diode model at 0.9 V) and 5 fF of wiring. At VREF the drive devices idle, so the loop gain is only 4.5 to 6.4 dB at 1 kHz and the loop crosses at 16 to 21 kHz (loop study, every corner). At VREF +/- 100 mV the drive devices carry up to 20 uA. Before compensation, with the OTA as first sized, the loop crossed at 10 to 15 MHz on the sink side, past the OTA's mirror poles (the path to X crosses the tail and two mirrors), and an AC run of the broken loop gave -16 to -20 degrees there, so the loop oscillated (design review, row 27). That path and its runs are not kept. A MIM capacitor from A to X and another from A to Y now split the poles. The engine works the loop as three nodes (X, Y and A, with the control pair between X and Y as two common-gate devices and the OTA's two paths into them) and draws the least capacitor of 0.25, 0.5, 1, 2 and 4 pF that keeps 60 degrees at every corner at VREF and VREF +/- 100 mV. Among the OTAs that meet their own limits and track within 1% of the best, it takes the one that needs the least capacitor. For spec/rectifier.yaml that is 2 pF, with 61 to 67 degrees and a crossing of 0.8 to 1.4 MHz, and the loop study gives 61 to 68 degrees and 0.78 to 1.33 MHz at every corner. A crossing near 1 MHz is far below the 10 MHz row, which the slewing of X and Y already could not meet (design review, row 28): a loop that is both stable and fast needs much more current in the OTA.

The input range is worked by stepping VIN away from VREF until a device of the path leaves saturation or the drive can no longer supply IR. Equation (7) of the reference paper for the published follower (M1 to M4 and MI1 to MI5 at 5/1 um and 10 uA) leaves no range at all on 1.8 V, because it leaves an NMOS and a PMOS threshold and two overdrives (1.93 V at tt) to each rail. Equation (8) is worked for BP, BN, S and OUT from the same operating points.

## Runs of the drawn path

The path that `make` renders (build/netlists/input_path.spice) was run in ngspice with RA on node A, a core on each of BP and BN and the cores' outputs at 1.2 V, at the seven corners. The runs are kept as studies outside CI (studies/input_path.py with the study named in the table, commands in the Studies README). In CI the second simulations check the engine's feed error, input range, phase margin and 10 mV budget terms at one corner each, against the same path.

| figure | study | simulated | engine |
|---|---|---|---|
| worst feed DC error, negative feed at VREF - 10 mV, ff 125 C | dc | 45.3 nA | 44.3 nA |
| idle feed into its core at 125 C | dc | 12.6 to 16.8 nA | 12.2 to 16.2 nA |
| input range below VREF, ss -40 C | dc | 317 mV (MO3) | 305 mV (MO3) |
| input range above VREF, ss -40 C, outputs at 1.0 or 1.2 V | dc | 104 mV (MC1) | 101 mV (MC1) |
| OTA offset (VIN - A) at VREF | dc | 0.26 to 0.45 mV | 0.26 to 0.50 mV |
| M3 and M2 at VREF | dc | 9.5 to 24 nA and 76 to 89 nA | |
| MC1 and MC2 at VREF, over their replicas' density | dc | 0.32 to 0.35 uA (0.62 to 0.71) and 1.59 to 1.67 uA (3.1 to 3.6) | |
| VBP and MBI5's saturation margin at VREF, ss -40 C | dc | 0.105 V and 46 mV | |
| MO4C and MO5C saturation margin at VREF, ff 125 C | dc | 26 and 25 mV | 22 mV (least room) |
| phase margin and crossing at VREF +/- 100 mV | loop | 61 to 68 degrees, 0.78 to 1.33 MHz | 61 to 67 degrees, 0.77 to 1.42 MHz |
| mean error at 10 mV and 100 kHz, each half's gain at 100 mV taken out | sine | -42 to -55% | -9.4% (OTA) and +4.4% (feeds) at ss 125 C |
| positive core's mean at 100 mV, 1 and 10 MHz over 100 kHz, tt | sine | 0.035 and 0.0050 | |
| BP under a 25.9 uA clip step in 5 ns, VIN at VREF - 100 mV, ff 125 C | clip | 0 V, more than 30 mV below its clipped level for 168 ns | |
| static move of BP from the catch level under that step | clip | 2.2 to 4.2 mV | |

M2 carries more than M3 at VREF because it also sinks RA's current, which the OTA's offset sets. The DC and loop figures lie within 16% of the engine's, apart from the loop's crossing at VREF, which the engine puts up to 22% higher (19 to 25 kHz against 16 to 21 kHz). The 10 mV mean does not. The engine works it from DC points of the sine, while at 100 kHz VIN - A reaches 11.7 mV at a 10 mV peak, so RA carries 36 to 50% less than its ideal mean and the feeds lose another 7 to 11% of that. A loop that crosses near 20 kHz at VREF can't track a 100 kHz input, so the 10 mV row, like the 10 MHz row, is out of reach at this bias (design review, rows 28 and 29).

## Conveyor study

The plan replaces this path with a class-AB current conveyor (What changes at 1.8 V, Signal path). The engine does not size it yet and the template does not draw it, so it is studied by hand. studies/conveyor.spice holds a hand-sized conveyor, and studies/conveyor.py runs it with the drawn RA on node A and a drawn core on each of BP and BN (the cores' outputs at 1.2 V), the clip copies' drains and 51 fF of p-well junction on A. Its OTA is this page's with 0.5 um loads and mirror, 8 uA of tail and an NMOS cascode under X. M2 and M3 are narrow (1/0.5 um and 2/0.5 um fingers, four each) so that the gate lines stay light, each with a low-VT cascode four times as wide on one gate line per type (VCN, VCP). Replica stacks set the idle current. Each feed is a source copy minus a sink copy: M6P and M6N into BP, and into BN M7N through M8/M9 and M7P through M10/M11 (2 um, uncascoded). A 100 fF MIM capacitor runs from A to each gate line.

The table gives the worst of the seven corners from `.venv/bin/python studies/conveyor.py` on the build of this release (22 to 25 s a corner on one core), beside the drawn path's figures from the runs above and the whole-rectifier benches of the CI run.

| figure | conveyor study | worst corner | drawn path |
|---|---|---|---|
| idle current of M2 and M3 at VREF | 0.40 to 0.79 uA and 0.46 to 0.94 uA | | 76 to 89 nA and 9.5 to 24 nA |
| loop gain at VREF and 100 kHz | 23.3 to 29.5 dB | ff_cold | 4.5 to 6.4 dB at 1 kHz |
| least phase margin over VREF, +/- 10, +/- 30 and +/- 100 mV | 31.5 degrees (VREF + 100 mV, crossing 24.4 MHz) | ff_hot | 61.1 degrees at ff_hot, VREF - 100 mV with the p-well diode, over the same seven points (stability bench on the whole rectifier, this release's build) |
| node A's mean over VIN's at 10 mV and 100 kHz | 0.968 | ss_cold, ff_cold | 0.50 to 0.64 (sine study) |
| cores' mean at 100 mV, 10 MHz over 100 kHz | 0.257 | ss_cold | 0.0050 at tt (positive core) |
| worst feed DC error at VREF +/- 10 mV | 190.7 nA (negative feed, driven side) | ff_cold | 45.1 nA at ff_hot (feed_error bench) |
| supply of the path at VREF, and mean at 100 mV and 100 kHz | 41.6 to 46.1 uA, 74.3 to 103.6 uA | ff_cold | |

The conveyor tracks a 10 mV input at 100 kHz within 3.2% at every corner, where the drawn path loses 36 to 50%, and its 10 MHz mean is 50 times the drawn path's. It does not meet the plan yet. The loop gain at VREF is 10 to 17 dB short of 40 dB, the phase margin falls to 31.5 degrees at the 100 mV points, the 10 MHz mean is 0.26 to 0.67 of the 100 kHz one, and the negative feed's error is 146 to 191 nA at -40 C, from M8/M9 and M10/M11, which are not cascoded. At 125 C the feed error is 17.6 to 20.3 nA.

These runs also show what limits the loop. By hand, RA's two devices (9.72/8 um) put about 0.9 pF of gate on node A (two thirds of W L Cox each), so with RA near 5 kOhm node A has a pole near 35 MHz. With an ideal 5 kOhm resistor in place of RA the least margin (50 fF capacitors, tt, ss 125 C and ff -40 C, scratch copy) rose only from -1.0 to 26.7 degrees, so the OTA's mirror poles near the crossing cost as much. The drive's transconductance grows five to six times from VREF to VREF +/- 30 mV at 0.5 to 1 uA idle, so a crossing of 3 to 5 MHz at VREF (25 to 30 dB at 100 kHz) already reaches 15 to 25 MHz there. Raising the idle current to three replica units made it spread from 1.0 to 13 uA over the corners, because the cascoded replicas did not hold it.

Attempts on the same bench, in the order they were run (least margin over the seven points, node A's tracking at 10 mV and the 10 MHz mean, each at the worst corner run). Every row but the study's own sizes ran on scratch copies of the deck with ideal compensation capacitors, and those copies are not kept. The first seven rows ran at tt, ss 125 C and ff -40 C only, the rest at the seven corners.

| attempt | least margin | tracking | 10 MHz mean |
|---|---|---|---|
| drive in 4/0.5 um fingers (four for M2, eight for M3), standard-VT cascodes as wide, diode-connected OTA loads, no capacitor | 31.0 degrees | 0.940 | 0.048 |
| the same drive halved | none at VREF - 100 mV (no crossing) | 0.915 | 0.084 |
| drive in 1/0.5 and 2/0.5 um fingers, four each | none at VREF +/- 30 and 100 mV | 0.895 | 0.139 |
| the same with an NMOS cascode under X in the OTA | none | 0.929 | 0.141 |
| MC2 low-VT (a standard-VT MC2 left VBP at 9 mV, from its body effect), cascodes four times as wide as the drive | none at VREF + 100 mV | 0.974 | 0.074 |
| the cascodes of M2 and M3 widened as their copies' were | none at VREF + 100 mV at ff -40 C | 0.978 | 0.095 |
| wide-swing cascodes on the OTA's diode side too | -22.0 degrees | 0.972 | 0.104 |
| low-VT cascodes four times as wide, no capacitor | -39.5 degrees | 0.971 | 0.56 |
| the same with 25, 50 and 100 fF from A to each gate line | -19.6, -6.3 and 10.8 degrees | 0.971 | 0.45, 0.36 and 0.28 |
| idle current from three replica units, 50 and 150 fF | -1.1 and 21.5 degrees | 0.983 | 0.37 and 0.25 |
| OTA loads and mirror at 0.5 um, 8 uA of tail, 50 or 100 fF | 12.9 and 30.4 degrees | 0.968 | 0.33 and 0.26 |
| the study's sizes (the row above at 100 fF, as MIM capacitors) | 31.5 degrees | 0.968 | 0.26 |
| the same at 16 uA of tail | -0.6 and 10.8 degrees | 0.898 | 0.43 and 0.35 |
| mirror at 1 um, loads at 0.5 um, 8 or 16 uA, 50 or 100 fF | 9.9 to 25.3 degrees | 0.904 to 0.969 | 0.19 to 0.35 |
| loads at 1 um, mirror at 0.5 um, 8 uA, 50 fF | -6.6 degrees | 0.970 | 0.35 |

A conveyor that meets the plan needs a faster OTA (the mirror poles away from 20 to 40 MHz), a loop gain that grows less with drive, and cascoded or longer M8 to M11. These are the next attempts for the engine's sizing.

## What was tried

The figures below are from the engine's own model (gm/ID tables), run with `breve-sizer size spec/rectifier.yaml` on the sizes of each attempt, unless a row names a DC or AC run (ngspice on the rendered path with RA and two cores). Those runs were made on the path of each attempt, which is no longer drawn, and they are not kept. None of the attempts closes the budgets, and the engine's result is on signoff/pending with its best figures.

| attempt | result |
|---|---|
| class-A feed, IQ = 1.3 times the largest half current, M2 under a cascode at the catch level | worst feed error 1.86 uA (ff 125 C), from the drain voltages of the IQ sources and copies |
| class-AB feed, drive length 1 or 2 um, quiescent 50 or 100 nA | best 44.3 nA at 2 um and 50 nA; 100 nA costs the headroom of MC1 at ss -40 C |
| MC2 of 1/1 um (two fingers), as first drawn | 35.0 nA, but VBP must sit 32 mV below VSS at ss -40 C, which leaves MBI5 93 mV out of saturation (a DC run of the path confirmed MBI5 in triode); 2/1 and 4/1 um fingers still leave MBI5 54 and 28 mV short, 4/0.5 um raises the error to 72 nA |
| class-AB control pair split evenly at rest, with MC2 of 1/1 um | worst feed error 49.5 nA against 35.0 nA: the idle device carries more, and its copy reaches the other core |
| NMOS cascode under X in the OTA | MO9's cascode leaves saturation at 125 C, where X idles near 0.2 V |
| the loop without compensation, NMOS mirror shortened to 1 um | AC run: 6 degrees at VREF - 100 mV at ss -40 C, against -17 degrees at 4 um; only a compensation capacitor brings it over 60 |
| plain NMOS mirror of 8, 4 or 2 um length | offset 0.57 to 1.03 mV and tracking share -7.7 to -13% at ss 125 C, with MC2 of 1/1 um; the longer mirror tracks better and costs phase. With MC2 of 2/0.5 um and MO10 chosen for MO4C as well, the drawn OTA has 0.50 mV and -9.4% with the 4/4 um loads and an 8/4 um mirror |
| PMOS loads of 4/2 um with a 4/4 um NMOS mirror and 1 pF | offset 0.38 mV and a crossing near 2 MHz, but MO4C 3 mV out of saturation at ff 125 C, which leaves no input range there by the saturation rule |

The OTA's gain at X is what limits the 10 mV budget. X swings from about 0.2 V (M2 idle) to 0.45 V over VREF +/- 10 mV at 125 C, because M2 runs in weak inversion from 50 nA up, and a plain NMOS at X changes its current by 1 to 3% over that swing. That shifts VA by about 1 mV in the positive half only, which the trim can't remove. A higher X (a drive device with a higher threshold) or a loop with more gain ahead of X would be needed, and both change the plan.
