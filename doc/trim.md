# Gain trim

Each half of the rectifier has a 5-bit gain trim that steers current rather than switching gates on the diode node. Two more fingers of M20's own finger (M20T, gate on BP or BN) feed node T, and T feeds 32 equal low-VT cascodes. One of them always goes to a dump at VDD, and the code's bits steer groups of 1, 2, 4, 8 and 16 to S or to the dump. Code c therefore sends c / 32 of M20T's current to S, and the main signal current passes no switch. The circuit, its devices and its gate switches are described in the Central cells document (Gain trim). The trim is drawn in the rectifier's schematic, with the code pins on DC levels at the nominal code until the calibration loop exists.

The gate-switched segments that it replaced held up to 187 fF on BP at ss 125 C and stepped up to 0.98% at ff 125 C. The splitter puts only its two fingers on the node.

## What the engine does

The current-level study takes each core candidate with its two trim fingers, works the rooms on either side of each code from equal shares, and places the nominal code as the lowest one whose room below covers each corner's spread and 3 sigma of that corner's half gain. For the level that it takes, it then simulates the splitter at every code and every corner, once at the peak current (for the rooms) and once at a tenth of it (for the steps, which are widest in weak inversion). It prints the rooms, the largest step and T's level at the peak against M20T's saturation voltage (Sizing, Trim). The study holds the least room below at 4.0% counted as the share that the trim can take off a high gain (4.17% as the engine counts it, a gain that may sit 4.17% high), under the 4.63% below which M20 drawn 8% wider still fails the gain row.

For spec/rectifier.yaml (`breve-sizer size spec/rectifier.yaml`, run by make) the engine takes RA = 5 kOhm with a core of ten 0.75/3 um fingers a device. The nominal code is 14 and one step there is 0.55% of the gain.

## Code bench

The trim_codes bench holds VIN at VREF +/- 10 mV and +/- 50 mV (about 2 and 10 uA into the core) and sweeps each half's code from 0 to 31 while the other half holds the nominal code. Its rows hold the largest step, over the gain at the lower code, to 0.75% and every step rising. The figures below are from the sign-off run of this build (schematic, nominal devices). The rooms are the bench's gain at the nominal code at tt over the corner's gain at code 0 or at code 31, at 10 uA, beside the engine's.

| corner | largest step | every step rising | room below, bench (engine) | room above, bench (engine) |
|---|---|---|---|---|
| tt | 0.63% | yes | 7.52% (7.59%) | 9.47% (9.47%) |
| tt_cold | 0.67% | yes | 8.80 to 9.01% (8.78%) | 8.21 to 8.39% (8.44%) |
| tt_hot | 0.59% | yes | 5.62 to 6.27% (6.16%) | 10.54 to 11.08% (10.68%) |
| ss_cold | 0.66% | yes | 9.06 to 9.36% (9.15%) | 7.69 to 7.94% (8.17%) |
| ss_hot | 0.58% | yes | 5.85 to 6.35% (6.35%) | 10.26 to 10.69% (10.55%) |
| ff_cold | 0.68% | yes | 8.58 to 8.68% (8.45%) | 8.72 to 8.80% (8.68%) |
| ff_hot | 0.59% | yes | 5.40 to 6.20% (6.01%) | 10.80 to 11.47% (10.78%) |

Where a range is given, it spans the two halves. The engine's largest step (0.66 to 0.79%) lies above the bench's. Its deck holds S at the peak's level for both of its currents, which may explain part of that, but no run has separated the cause. The cascodes run in weak inversion, and those at the dump carry more than those at S by their DIBL, so the code curve bows and the steps grow with the code. With 8/1 um cascodes the largest step on the whole rectifier reached 0.79% at ff -40 C (on the earlier core of eight 0.5/4 um fingers), and with the drawn 4/4 um cascodes it is 0.68%. tests/test_trim_sim.py compares the engine's step at the nominal code and its least room below with this bench within a fifth.

## Matching

The trim must cover each half's gain sigma, and here it can't. By the engine's fit at tt, the positive half's sigma is 4.03% and the negative half's 6.03%, and the conveyor's copies of its drive devices dominate both. M6P copies M3 (four fingers of 2/0.5 um) with a ratio sigma of 3.86%, and the negative feed takes M7N over M2 (four fingers of 1/0.5 um) and M9 over M8, 5.90% together. The core gives 0.96%, the output mirror 0.48% and the resistor nulls 0.39 and 0.70%. A 30-sample Monte Carlo of the positive half's gain at VREF + 100 mV gives 6.54% (test_half_sigma_against_monte_carlo, a listed miss). The engine leaves out the OTA's input offset, whose low-VT pair has no fitted coefficient. With mismatch that offset is the largest term of the difference between the halves, because it raises one half's gain at 100 mV and lowers the other's. 3 sigma of either figure is more than the room on either side of the nominal code, so the window for the mis-sized mirror fault is far out of reach.

Larger drive fingers were tried, with every copy drawn as its device. Each row is the engine on spec/rectifier.yaml in a scratch copy.

| drive fingers (M2, M3) | half sigma at tt, RA = 5 kOhm | charge loss at 10 MHz | least phase margin |
|---|---|---|---|
| 1/0.5 and 2/0.5 um, four each (drawn) | 6.03% | 0.157 | 60.3 degrees at 400 fF |
| 1/1 and 2/1 um, eight each | 3.17% | 0.173 | 65.4 degrees at 600 fF (59.4 at 400 fF) |
| 2/2 and 4/2 um, four each | 2.03% | 0.210 | 45.7 degrees at 600 fF |

By the fitted coefficients a half sigma of about 1.3% needs copies of some tens of square microns each, which loads X, Y and the diode nodes more than the loop and the charge budget allow. The drawn sizes stay, and the window and the trim budget stand on the pending list.

## Charge on the diode node

The engine integrates the node's charge with an ideal catch at its level, and its loss at ss 125 C (0.157) lies 7% under that of a transient of the core with such a clamp (0.169, test_charge_loss_against_core_alone, which allows a third). With the catch as drawn (its amplifier and bias line) the same core loses 0.468 at 10 MHz (test_charge_loss_against_core_with_its_catch, a listed miss). In that run the node falls to -0.44 V in the off half, where the ideal clamp holds it at 0.247 V, so the catch's amplifier does not follow a 10 MHz reversal and the node has far further to charge. The run sinks the reverse half with an ideal source, which has no floor, while the conveyor's sink copy would leave saturation near VSS, so the figure overstates the loss in the rectifier, but the catch's speed is part of why the bandwidth row misses.

## Calibration

The calibration state machine (rtl/trim_cal.v) searches TRIMP and then TRIMN by successive approximation, MSB first. Each step sets the bit under test, waits SETTLE clock cycles (4) for the output to settle, samples the comparison once and clears the bit when the output is above the reference. A rising edge on start begins a search from the nominal code 14, done is asserted when both codes are found, and a synchronous reset returns to idle with both codes at 14. A search also begins on the first clock after a reset when start is high then, as for a rising edge.

| port | direction | use |
|---|---|---|
| clk, rst, start | input | clock, synchronous reset (active high), search on a rising edge, or on start high as the reset is released |
| above | input | the comparison: the output is above the reference level |
| trimp[4:0], trimn[4:0] | output | codes of the positive and negative halves |
| half | output | 0 while TRIMP is searched, 1 from the TRIMN search on |
| done | output | both codes found and held |

Its Icarus testbench (rtl/trim_cal_tb.v) runs every target code 0 to 31 of each half against a behavioural comparison, a reset in mid-search and after done, and the comparison held at 0 (both codes end at 31) and at 1 (both end at 0). tests/test_rtl.py runs it, checks that an inverted decision makes it fail, and checks that the Verilator build run through d_cosim ends the held searches at the codes that Icarus gives. `make cosim` builds the state machine with Verilator through ngspice's vlnggen into build/cosim/trim_cal.so (about 8 s on one core), and `make test` builds it from source on every run.

The trim bench (benches/trim.sp, inputs in tests/cases/trim.param) loads that library through d_cosim, with bridges between its pins and the rectifier's. It runs two periods of a 100 mV, 100 kHz sine at the nominal codes, then holds VIN at VREF + 100 mV while TRIMP is searched and at VREF - 100 mV while TRIMN is, against VOUT at VREF + 100 mV, and then runs the sine again with both codes held. The comparison is an adc_bridge on VOUT - VREF - 100 mV with a 10 uV band, part of the bench and not of the block. In use, the comparison's offset and any error between the 100 mV applied at VIN and its reference add to each half's trimmed gain error (1 mV is 1%), so with codes found at 27 C, which drift by up to 2.11%, they must stay within about 0.9 mV. The clock runs at 5 MHz, so each step settles for 800 ns. Each half's gain is the integral of the output over that of the input while VIN is on its side of VREF, over the last period.

Figures of the bench at the seven corners, from the sign-off run of this build (schematic, nominal devices). A run takes 24 to 30 s on one core.

| corner | codes TRIMP, TRIMN | gain error positive | gain error negative | asymmetry | asymmetry before the search |
|---|---|---|---|---|---|
| tt | 13, 15 | -0.24% | +0.02% | 0.27% | 0.77% |
| tt_cold | 16, 18 | -0.14% | +0.03% | 0.17% | 0.90% |
| tt_hot | 10, 12 | -0.05% | -0.15% | 0.10% | 1.13% |
| ss_cold | 17, 18 | -0.07% | -0.38% | 0.31% | 0.82% |
| ss_hot | 11, 12 | +0.21% | -0.33% | 0.54% | 1.04% |
| ff_cold | 15, 17 | -0.30% | -0.24% | 0.06% | 1.01% |
| ff_hot | 10, 11 | +0.20% | -0.51% | 0.72% | 1.14% |

Every search takes five steps a half and ends within a step of the reference. tests/test_trim_sim.py runs the bench at tt and compares each half's trimmed gain with a plain 100 mV sine of the rectifier with the same codes on DC pins, within 0.2%.

## Drift of the codes

A start-up calibration trims at the corner where it runs. Codes found near 27 C keep the gain row over the whole temperature range (table below). Codes found at one end of the range and held at the other miss it, so a chip is calibrated near 27 C, or again at the temperature where it is used. Codes found at tt 27 C and held at the other corners give the gain errors below (`.venv/bin/python studies/trim_drift.py`, 1.5 min on two cores). The codes found at tt were 13 and 15.

| corner | gain error positive | gain error negative | asymmetry |
|---|---|---|---|
| tt | -0.24% | +0.01% | 0.25% |
| tt_cold | -1.76% | -1.64% | 0.12% |
| tt_hot | +1.61% | +1.50% | 0.10% |
| ss_cold | -2.11% | -1.92% | 0.19% |
| ss_hot | +1.32% | +1.29% | 0.03% |
| ff_cold | -1.38% | -1.36% | 0.02% |
| ff_hot | +1.90% | +1.71% | 0.19% |

The halves drift together, so the asymmetry stays under 0.2%, while each half's gain moves by up to 2.1% over temperature. Codes found at ss 125 C (TRIMP 11, TRIMN 12) and held at ss -40 C give -3.13% and -3.48%, and codes found at ss -40 C (17 and 18) and held at ff 125 C give +4.20% and +3.45% (the same study with `--found-at ss_hot` and `--found-at ss_cold`).

## Monte Carlo

On 30 fixed-seed samples at tt (the sign-off run of this build) every search takes five steps a half, but only 6 samples converge and the trimmed asymmetry runs from 0.01 to 34.4% (21 samples over 1.5%). Before the search the asymmetry is 0.76 to 50.0%. The halves' mismatch (Matching, above) is larger than the trim's room, so most searches end at a code limit. The planted stuck bit (TRIMN bit 4 held at 0) is caught by the asymmetry row at ss -40 C (1.72%), where TRIMN must reach 18. M20 drawn 8% wider is not caught: the gain row reads +2.88% at ss 125 C with the fault, because the room below the nominal code is wider than the 4.63% under which the fault would fail it.
