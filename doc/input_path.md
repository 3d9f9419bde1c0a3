# Input path

The input path turns VIN into the two half-wave currents that feed the cores. It is the class-AB current conveyor of the plan (What changes at 1.8 V, Signal path). A symmetrical OTA holds node A at VIN through an NMOS sink M2 and a PMOS source M3, node A drives the input resistor RA to VREF, and a control pair between the two gate lines keeps both drive devices at an idle current near 1 uA. The current into RA is I(M3) - I(M2), so each feed is a source copy minus a sink copy: BP receives IR and BN receives -IR, and each core conducts only while its feed is positive. In its off half a core's node is held by its catch, which sources the reverse current. The engine sizes every device of the path at the current level that the study picked, and the netlist is templates/cells/input_path.spice.j2 (cell `input_path`, schematic only until the whole rectifier is laid out).

| port | direction | use |
|---|---|---|
| VIN | input | signal, referred to VREF = VDD / 2 |
| A | output | follower node, drives RA |
| BP, BN | output | diode nodes of the positive and negative cores |
| IBIAS | input | reference current into the bias diode (2 uA) |
| ICLP, ICLN | input | clip control currents of the two halves |
| VDD, VSS | supply | 1.8 V |

## Devices

The sizes below are those that `make` draws for spec/rectifier.yaml (build/sizing/sizes.json of this release).

| group | devices | job |
|---|---|---|
| bias | MBI1 (diode, 8 fingers of 2/4 um), MBI2 and MBI3 (PMOS line PB), MBI4 to MBI9 (one 250 nA unit each) | one unit is IBIAS / 8; MBI4 and MBI5 feed the control stacks (VBN, VBP), MBI6 and MBI9 the OTA's cascode lines (VCO, VCNO), MBI7 and MBI8 the drive's cascode lines (VCN, VCP) |
| OTA | MO1, MO2 (nfet_01v8_lvt, two fingers of 4/1 um), MO3 (tail, 32 units, 8 uA), MO4 to MO7 (pfet_01v8_lvt, two fingers of 4/1 um) with cascodes MO4C to MO7C (pfet_01v8_lvt, two fingers of 4/0.5 um, line VCO from MO10, 0.5/8 um), MO8/MO9 with cascodes MO8C/MO9C (two fingers of 4/0.5 um, line VCNO from MO11, 0.5/16 um) | symmetrical OTA; MO6C sources the copy of MO2's current into Y, MO9C sinks the copy of MO1's from X |
| drive | M2 (four fingers of 1/0.5 um, gate X), M3 (pfet, four fingers of 2/0.5 um, gate Y), each under a low-VT cascode of 32 fingers (M2C on VCN, M3C on VCP) | sink and source of node A |
| class-AB control | MC1 (nfet, eight fingers of 1/1 um, gate VBN) and MC2 (pfet_01v8_lvt, eight fingers of 2/0.5 um, gate VBP) from Y to X; replica stacks MC4 on MC3C/MC3 and MC6 on MC5C/MC5 | one finger of M2 and of M3 under their cascodes on one unit each, so M2 and M3 idle near four units (1 uA) |
| cascode lines | MCN (nfet_01v8_lvt diode, 0.5/16 um) and MCP (pfet_01v8_lvt diode, 0.5/16 um) | one gate line per type for every drive device and copy |
| positive feed | M6P/M6PC (copy of M3 and its cascode) sources into BP, M6N/M6NC (copy of M2) sinks from it | IR into BP |
| negative feed | M7N/M7NC (copy of M2) into the PMOS mirror M8/M9 (12 fingers of 4/2 um) sources into BN, M7P/M7PC (copy of M3) into the NMOS mirror M10/M11 (two fingers of 4/2 um) sinks from it, each mirror under low-VT cascodes on VCP and VCN | -IR into BN, one unsigned copy in each mirror |
| catch | per half: MK1 (nfet follower from VDD into BP), MKA1 (nfet_01v8_lvt sense, gate on BP, drain on MK1's gate), MKL1 (PMOS load from PB) | a two-transistor amplifier holds the node 125 mV below the core's VGS at 50 nA (tt) and sources the reverse half |
| clip control | MCL1/MCL2 from ICLP, MCL3/MCL4 from ICLN | diode and copy; each copy sinks its control current from BP or BN |
| compensation | CM1 (A to X) and CM2 (A to Y), MIM capacitors (cap_mim_m3_1) | 400 fF each (14.14 um square) |

## Sizing

The engine takes M2 and M3 from the tables. Each is the fewest fingers of 1/0.5 um (M2) or 2/0.5 um (M3) that carries 1.3 times the largest half current of every corner with X at most 0.9 V and Y at least 0.45 V, so that MC2 and the OTA's PMOS output keep about 0.9 V and MC1 and the NMOS output keep 0.45 V. Every copy is drawn as its device, and every cascode has eight low-VT fingers for each of its device's. The cascode lines are fixed, so at the peak a cascode must pass the whole current with its device's drain still off ground. With four fingers a cascode the conveyor study left the negative feed 100 to 300 nA out at -40 C. M8 and M10 are the fewest fingers of 4/2 um that carry the same current with M8's gate at least 0.5 V above VSS and M10's at most 1.0 V. The OTA, the control pair and the bias lines keep the sizes of the conveyor study below, apart from MO10 (8 um, which moved the OTA's offset at ff 125 C from -1.41 to -1.00 mV) and MO4 to MO7 at 1 um under 0.5 um cascodes. At 125 C the output cascodes' drains sit at Y (near 1.1 V) and D8 (near 0.55 V), and their DIBL leaves MO6 and MO7 about 20 mV apart in drain voltage. At 0.5 um that split the two output paths' copy ratios by 1.7%, and the loop balanced it by an offset of -1.00 mV at ff 125 C. At 1 um the split is 0.6% and the offset -0.37 mV.

The compensation is chosen by simulation. For each of 200, 300, 400 and 600 fF the engine renders the path with its capacitors, RA and two cores, runs the loop broken at MO2's gate at VREF, VREF +/- 10 mV, +/- 30 mV and +/- 100 mV at the seven corners, and takes the least capacitor that keeps 60 degrees at every point. For spec/rectifier.yaml 200 fF gives 44.0 degrees at worst, 300 fF 54.4 degrees and 400 fF 60.3 degrees, so 400 fF is drawn. The plan expected tens of femtofarads (Small-input budget). The runs show that this much is needed because node A carries about 0.9 pF of RA's gate and the drive's transconductance grows five to six times by VREF +/- 30 mV. A second run at every corner with the drawn capacitors gives the figures that the engine prints (below), and a 10 mV, 100 kHz transient at ss 125 C gives the tracking term of the 10 mV budget. These runs take about 151 s of the engine's time on one core.

Every engine run of ngspice sets `ngbehavior=hsa`, as the kit's own spinit and the sign-off runs do. Without that mode the kit's models pick a multi-finger device's bin by its total width rather than by its finger width. A 32-finger cascode such as M2C then took another bin (0.965 against 0.891 mA at ss 125 C), and M2 idled at 0.75 uA where the whole rectifier's bench gave 1.04 uA. Before this mode was set, the engine's loop gain at 100 kHz read 23.5 dB against the stability bench's 25.6 dB at ss 125 C and its worst feed error 12.4 against 20.3 nA at ff -40 C. The same decks in the same mode agree to 0.005 dB and 0.005 nA, and tests/test_ngspice.py holds the engine's runs and the benches' runs to one current for such a device.

The input range is worked from equation (8). Each half carries (VIN - VREF) / RA, and the range ends where M20 leaves saturation at S (a diode voltage of M23 under VDD) or M24 leaves it at OUT. For spec/rectifier.yaml neither does within 450 mV at any corner, so the engine predicts 450 mV as a bound. Equation (7) for the published follower (M1 to M4 and MI1 to MI5 at 5/1 um and 10 uA) is printed beside it and leaves no range at all on 1.8 V.

## Figures

The engine's figures come from its own runs of the path with RA and two cores (`size` on spec/rectifier.yaml, this release's build). The rows come from the sign-off run of the whole rectifier on the same build, at schematic level and with nominal devices, beside the class-AB path that the conveyor replaced (the CI run of commit ea66f94).

| figure | engine, conveyor | rectifier benches, conveyor | class-AB path |
|---|---|---|---|
| idle current of M2 and M3 at VREF | 0.59 to 1.10 uA and 0.60 to 1.15 uA | | 76 to 89 nA and 9.5 to 24 nA (DC study) |
| offset VIN - A at VREF | -0.04 mV (ss_cold) to -0.37 mV (ff_hot) | | 0.26 to 0.45 mV (DC study) |
| loop gain at VREF and 100 kHz | 23.0 dB (ss_cold) to 25.9 dB (ss_hot) | 26.0 dB at ss_hot (stability bench) | 4.5 to 6.4 dB at 1 kHz (loop study) |
| least phase margin over the seven points | 60.3 degrees (ff_hot) | 60.1 degrees (ff_hot) | 61.1 degrees (ff_hot, three points) |
| worst feed DC error at VREF +/- 10 mV | 20.7 nA (ff_cold) | 20.8 nA (ff_cold) | 45.1 nA (ff_hot) |
| tracking of node A at 10 mV and 100 kHz, ss 125 C | 0.9959 | 0.9959 (small_signal bench, node A) | 0.50 to 0.64 (sine study) |
| 10 mV mean error (small_signal row) | budget 0.6% without and 6.8% with one output sigma, ss_hot | -1.07% (ss_cold) to +5.58% (ff_hot) | -40.4 to -50.5% |
| -3 dB bandwidth at 100 mV (bandwidth row) | | 3.22 MHz (ss_cold) to 4.03 MHz (tt) | 0.274 to 0.348 MHz |
| supply of the path, RA's bias and IBIAS at VREF | 41.4 to 46.5 uA | 46.2 uA at ff_cold (inside the whole rectifier) | |
| supply of the rectifier at 100 mV (supply row) | 167.6 uA at ff_cold (the study's plan) | 115.7 to 166.5 uA (ff_cold) | 83.8 to 123.5 uA |
| catch move up to 32 uA (catch_move row) | 9.4 mV at ff_hot | 4.2 to 6.3 mV at 27 C and -40 C, 78.7 to 83.1 mV at 125 C | 4.1 to 8.4 mV |
| input range error (range_prediction row) | 450 mV bound at every corner | 7.8 to 26.5% (ff_cold) | 19.1 to 267.5% |
| full-clip control current error | | 3.7 to 7.1% (ff_hot) | 2.2 to 5.3% |
| clip rows (clip_effect, clip_monotonic, clip_to_zero) | | met at every corner (0.0008%, no rising step, 0.081%) | met |
| 10 mV mean error on 30 Monte Carlo samples (stretch, tt) | | -11.5% to +157%, 16 samples outside +/-10% | -58.9 to -24.1% |

The engine's loop gain, feed error, tracking and path supply each agree with a run of the whole rectifier within a fifth (tests/test_conveyor_sim.py), and so does the study's planned supply with the supply bench. The conveyor meets the stability and feed-error rows, where the class-AB path missed the feed row, and node A tracks the 10 mV input within 0.5% at ss 125 C, against a loss of 36 to 50% before. On the path with RA and two cores at ss 125 C the negative half keeps only 0.036 of its 100 kHz mean at 10 MHz against 0.134 for the positive half (0.147 and 0.254 with the earlier core of two 2/1 um fingers), because M8/M9 (12 fingers of 4/2 um, sized for the largest current with M8's gate at least 0.5 V up) load the negative feed (test_each_half_keeps_its_10mhz_mean_through_the_mirrors, a listed miss). Shorter mirrors balance the halves but cost the matching that the trim needs (What was tried). The bandwidth rose more than tenfold but is still a third of 10 MHz, because the loop crosses at 1.5 to 2.1 MHz at VREF and 7.6 to 9.1 MHz at VREF +/- 100 mV with 400 fF of compensation.

The loop gain at 100 kHz is 14 to 17 dB short of the plan's 40 dB, and this loop can't close the gap. The gain at 100 kHz falls as the compensation grows (about 3 dB from 400 to 600 fF), and 200 and 300 fF, which would raise it, keep only 44.0 and 54.4 degrees. A 16 uA tail and three replica units of idle were tried in the conveyor study below and lost the margin or the idle's spread over the corners.

The 10 mV row is met at every corner on this build (-1.07 to +5.58%), with the core that the current-steering trim brought (ten 0.75/3 um fingers). On the build before it (two 2/1 um fingers and gate-switched segments) it missed at ff 125 C (+11.7%), where the 100 mV mean was already 4.1% high and node A rested 0.37 mV above VREF. The catch's sourcing in the forward half was not the cause there: at ff 125 C the two catches carried 0.002 and 0.06 nA on average while their own node conducted (a scratch copy of the small_signal deck with MK1 and MK2 written).

The catch row misses at 125 C because of the catch's knee. The bench holds VIN at VREF, reads the current into each core, takes that current off the node with a bench source, and then sinks the reverse current. On the build before the current-steering trim, the OTA's offset at ff 125 C drove 68.5 nA into BP's core. With that taken off, the catch's amplifier, whose knee is soft at 125 C, already sourced about 55 nA, so BP started at 0.279 V and the core still carried 13.5 nA (operating points of the bench at 0 to 100 nA taken off). BP fell to 0.191 V by 4 uA of reverse current and moved 2.3 mV more up to 32 uA, so the row reads the knee and not the flat part. Cutting the offset from -1.00 to -0.37 mV moved the row only from 91.9 to 90.4 mV, and this build reads 83.1 mV. The Monte Carlo spread is far wider than the class-AB path's and is not yet explained. A DC point of sample 8 on the first build of the conveyor showed node A 2.3 mV off VIN, so the OTA's mismatch offset drove about 0.46 uA into one core at rest, while that sample's transient peaks (21 and 32 mV at 10 mV in) are not explained by that offset alone. These misses are open on the pending list.

## Conveyor study

The engine's sizes came from a hand-sized conveyor, which studies/conveyor.spice keeps and studies/conveyor.py runs with the drawn RA on node A and a drawn core on each of BP and BN (the cores' outputs at 1.2 V), the clip copies' drains and 51 fF of p-well junction on A. Its sizes are parameters at the top of the file, and `--set` changes one for a run. Its final sizes are the engine's, apart from M8 to M11 (four fingers of 4/2 um each), MO10 (4 um), and 300 fF of compensation. On the build of this release it gives the figures below (`.venv/bin/python studies/conveyor.py --jobs 4`, 13 to 15 s a corner on one core), the worst of the seven corners.

| figure | conveyor study | worst corner |
|---|---|---|
| idle current of M2 and M3 at VREF | 0.60 to 1.08 uA and 0.62 to 1.17 uA | |
| loop gain at VREF and 100 kHz | 25.0 to 28.2 dB | ss_cold |
| least phase margin over VREF, +/- 10, +/- 30 and +/- 100 mV | 55.5 degrees (VREF + 100 mV) | ff_hot |
| node A's mean over VIN's at 10 mV and 100 kHz | 0.987 | ss_cold |
| cores' mean at 100 mV, 10 MHz over 100 kHz | 0.320 | ss_cold |
| worst feed DC error at VREF +/- 10 mV | 35.4 nA | ff_cold |
| supply of the path at VREF, and mean at 100 mV and 100 kHz | 41.5 to 46.6 uA, 74.3 to 104.5 uA | ff_cold |

With its 300 fF and its own M8 to M11 the study's deck misses 60 degrees and 25 nA, where the engine's sizes meet both. The attempts below ran before the engine's runs set the kit's compatibility mode (Sizing), so their figures can be compared with each other but not with the table above.

These runs also show what limits the loop. By hand, RA's two devices (9.72/8 um) put about 0.9 pF of gate on node A (two thirds of W L Cox each), so with RA near 5 kOhm node A has a pole near 35 MHz. With an ideal 5 kOhm resistor in place of RA the least margin (50 fF capacitors, tt, ss 125 C and ff -40 C, scratch copy) rose only from -1.0 to 26.7 degrees, so the OTA's mirror poles near the crossing cost as much. The drive's transconductance grows five to six times from VREF to VREF +/- 30 mV at 0.5 to 1 uA idle, so a crossing of 2 to 5 MHz at VREF (21 to 30 dB at 100 kHz) already reaches 10 to 25 MHz there. Raising the idle current to three replica units made it spread from 1.0 to 13 uA over the corners, because the cascoded replicas did not hold it.

Attempts on the same bench, in the order they were run (least margin over the seven points, node A's tracking at 10 mV and the 10 MHz mean, each at the worst corner run). Every row up to the one with MIM capacitors ran on scratch copies of the deck with ideal compensation capacitors, and those copies are not kept. The first seven rows ran at tt, ss 125 C and ff -40 C only, the rest at the seven corners, and the last six on the deck itself with `--set`.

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
| the row above at 100 fF, as MIM capacitors | 31.5 degrees | 0.968 | 0.26 |
| cascodes eight times as wide, 300 fF | 56.9 degrees, the negative feed 244 to 276 nA out at -40 C | 0.967 | 0.19 |
| the cascode lines' diodes at 8 um, cascodes four times as wide | 58.9 degrees, 117 to 138 nA | 0.967 | 0.25 |
| the same with cascodes eight times as wide | 58.9 degrees, 94 to 110 nA | 0.967 | 0.23 |
| the lines' diodes at 16 um, cascodes eight times as wide | 59.0 degrees, 24.2 nA | 0.968 | 0.26 |
| the OTA's NMOS cascode line from a 16 um diode too (the study's final sizes) | 60.0 degrees, 24.5 nA | 0.972 | 0.25 |
| the same at 16 uA of tail | -0.6 and 10.8 degrees | 0.898 | 0.43 and 0.35 |
| mirror at 1 um, loads at 0.5 um, 8 or 16 uA, 50 or 100 fF | 9.9 to 25.3 degrees | 0.904 to 0.969 | 0.19 to 0.35 |
| loads at 1 um, mirror at 0.5 um, 8 uA, 50 fF | -6.6 degrees | 0.970 | 0.35 |

The last rows cascode M8 to M11 on the same gate lines as the copies, which the first sizes left plain, and lengthen the lines' diodes. The engine then took these sizes, chose 400 fF by its own runs and MO10 at 8 um, which cut the OTA's offset at ff 125 C from 1.41 to 1.00 mV.

## What was tried

### The OTA's offset and the feed mirrors

The offset at 125 C was worked on the engine's own path (RA, two cores, 400 fF) in scratch copies, one change at a time, before the kit's compatibility mode was set. Operating points showed that the two PMOS output paths copied with different ratios (MO6 and MO7 about 20 mV apart in drain voltage), that the NMOS mirror matched (4.7285 against 4.7270 uA at ff 125 C), and that junction leakage on X, Y, D1, D2 and D8 was 0.07 to 0.14 nA against an imbalance of 47 to 66 nA. Offset VIN - A in mV at the 125 C corners and ff -40 C, with the least phase margin over the corners:

| attempt | tt_hot | ss_hot | ff_hot | ff_cold | least margin |
|---|---|---|---|---|---|
| as built then (MO4 to MO7 and cascodes at 0.5 um) | -0.85 | -0.72 | -1.00 | -0.22 | 62.5 degrees |
| MO10 at 16 um | -0.91 | -0.75 | -1.13 | -0.20 | 61.5 degrees |
| MO10 standard-VT, 0.5/8 um | -1.95 | -1.11 | -3.24 | -0.21 | 60.7 degrees |
| MO4C to MO7C at 1 um | -0.39 | -0.33 | -0.47 | -0.11 | 61.5 degrees |
| MO4C to MO7C at 2 um | -0.31 | -0.25 | -0.41 | -0.09 | 58.9 degrees (63.6 at 600 fF) |
| MO4 to MO7 at 1 um (drawn) | -0.32 | -0.28 | -0.35 | -0.08 | 61.5 degrees |

The drawn change gives -0.37 mV at ff 125 C and 60.3 degrees in the kit's mode.

Shorter feed mirrors were tried on the path of the build before the current-steering trim, in the kit's mode, each half's 10 MHz mean over its 100 kHz mean at ss 125 C with the worst feed error at ff -40 C. The ratio sigma is the fitted one of the M8/M9 mirror at 10 uA and tt.

| M8/M9, M10/M11 | positive half | negative half | feed error | M8/M9 ratio sigma |
|---|---|---|---|---|
| 12 x 4/2 um, 2 x 4/2 um (drawn) | 0.254 | 0.147 | 20.6 nA | 1.18% |
| 6 x 4/1 um, 2 x 4/2 um | 0.254 | 0.217 | 19.8 nA | 2.34% |
| 4 x 4/0.5 um, 2 x 4/2 um | 0.255 | 0.228 | 19.0 nA | 4.20% |
| 4 x 4/0.5 um, 1 x 4/0.5 um | 0.256 | 0.270 | 19.0 nA | 4.20% |

The last row balances the halves, but the negative half's gain sigma would take the M8/M9 mirror's 4.20% in place of 1.18%, so the drawn mirrors stay until the trim's matching is worked.

### The class-AB split and the class-A feed

Before the conveyor the engine compared two feeds and drew the nearer one, a class-AB split of node A. Its OTA was this page's with 4/4 um loads and a plain 8/4 um NMOS mirror under X, M2 and M3 idled near 50 nA (replica design value), each feed copied one drive device straight into its core (M6 from M3 into BP, M7 from M2 through M8/M9 into BN), and 2 pF MIM capacitors compensated the loop. A class-A feed subtracted IQ, 1.3 times the largest half current, from copies of M2 under a cascode held at the catch level. The figures below are from the engine of commit ea66f94 and from runs of its drawn path with RA and two cores, made with studies/input_path.py of that commit (no longer in the tree), and from the CI run of that commit for the whole rectifier's rows.

A feed's DC error is what its copy puts into its core at VREF +/- 10 mV beyond what IR asks, once the gain that the same feed shows at VREF +/- 100 mV is taken out (the trim removes a gain error). The reference is RA's own current, so the OTA's offset is budgeted apart. The feed of the idle half counts what it drives forward into its core. Both feeds are worked at every corner from the gm/ID tables, with the limit of 25 nA and the headroom at ss -40 C.

- Class A (IQ = 1.3 times the largest half current, M2 under a cascode held at the catch level) leaves an error of about 1.9 uA at ff 125 C. The IQ sources and the copies sit at different drain voltages (node A near 0.9 V, BP and BN 0.2 to 0.45 V), and 0.1% of 26 uA is already 26 nA.
- Class AB (quiescent 50 nA, drive length 2 um) leaves 44.3 nA at ff 125 C on the negative feed, mostly the idle device's current and the drain-voltage difference of M9 against M8. Its headroom at ss -40 C is 1 mV on MC1.

Neither closes, so the engine draws the nearest, class AB. The numbers above are from `breve-sizer size spec/rectifier.yaml` of that commit.

The follower's loop runs from the OTA through X and Y (tied by the control pair) to M2 and M3 and back from node A to MO2. Node A is loaded by RA's two devices, the isolated p-well junction to deep n-well (11 fF, the kit's diode model at 0.9 V) and 5 fF of wiring. At VREF the drive devices idle, so the loop gain is only 4.5 to 6.4 dB at 1 kHz and the loop crosses at 16 to 21 kHz (loop study, every corner). At VREF +/- 100 mV the drive devices carry up to 20 uA. Before compensation, with the OTA as first sized, the loop crossed at 10 to 15 MHz on the sink side, past the OTA's mirror poles (the path to X crosses the tail and two mirrors), and an AC run of the broken loop gave -16 to -20 degrees there, so the loop oscillated (design review, row 27). That path and its runs are not kept. A MIM capacitor from A to X and another from A to Y now split the poles. The engine works the loop as three nodes (X, Y and A, with the control pair between X and Y as two common-gate devices and the OTA's two paths into them) and draws the least capacitor of 0.25, 0.5, 1, 2 and 4 pF that keeps 60 degrees at every corner at VREF and VREF +/- 100 mV. Among the OTAs that meet their own limits and track within 1% of the best, it takes the one that needs the least capacitor. For spec/rectifier.yaml that is 2 pF, with 61 to 67 degrees and a crossing of 0.8 to 1.4 MHz, and the loop study gives 61 to 68 degrees and 0.78 to 1.33 MHz at every corner. A crossing near 1 MHz is far below the 10 MHz row, which the slewing of X and Y already could not meet (design review, row 28): a loop that is both stable and fast needs much more current in the OTA.

The input range is worked by stepping VIN away from VREF until a device of the path leaves saturation or the drive can no longer supply IR. Equation (7) of the reference paper for the published follower (M1 to M4 and MI1 to MI5 at 5/1 um and 10 uA) leaves no range at all on 1.8 V, because it leaves an NMOS and a PMOS threshold and two overdrives (1.93 V at tt) to each rail. Equation (8) is worked for BP, BN, S and OUT from the same operating points.

The drawn class-AB path was run in ngspice with RA on node A, a core on each of BP and BN and the cores' outputs at 1.2 V, at the seven corners. The study named in each row is a mode of studies/input_path.py of that commit.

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

### Attempts on the class-AB path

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
