# breve-sizer

breve-sizer sizes, draws and checks a current-mode full-wave rectifier with current-controlled clipping on the SKY130 PDK at 1.8 V. It follows the all-MOS rectifier of the reference paper on the current-controlled-power technique. A saturated MOS pair turns the input voltage into a current, mirror chains copy that current into one core per half-wave, and an output MOS pair turns the rectified current back into a voltage.

The project is built up one block at a time. This release has the whole sizing engine, the two central cells, and the whole rectifier's schematic with its benches. The engine extracts gm/ID tables of nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt from ngspice sweeps at the seven locked corners and fits mismatch coefficients to the kit's own Monte Carlo. It then studies the signal current levels that spec/rectifier.yaml lists. At each level it sizes the MOS resistors from equation (1) of the reference paper, the cores, the output mirror and the 5-bit trim, and works the charge lost at the cores' diode nodes at 10 MHz, the trim's cover of each half's gain sigma and its largest step, the trim window that the mis-sized mirror fault needs, and the supply current. It picks the level with the most margin, or, when no level meets the charge, trim and supply budgets, sizes the nearest and names what it fails. For the default specification no level meets them (doc/sizing.md). At the level taken it sizes the input path, a class-AB current conveyor: the bias, the symmetrical OTA, the drive devices M2 and M3 with their cascoded copies into BP and BN, the catch amplifiers and the clip control from the tables, and the capacitors that compensate the conveyor's loop from ngspice runs of the rendered path at every corner (the least that keeps 60 degrees at seven input points). The same runs give the idle currents, the loop gain, the feeds' DC error, the offset and the path's supply that it prints. It predicts the input range at every corner from equation (8) and equation (7) for the published follower, the node ranges of equation (8), the full-clip control current and the 10 mV budget (doc/input_path.md). The study itself still counts the input path's supply from the planning values in the specification. The cells' schematics are rendered by Jinja2 from the engine's sizes.json and their layouts drawn by Magic Tcl generators that read the same file. The whole rectifier is rendered the same way from the cells and the input path, with each core's trim segments on DC code pins at the engine's nominal code, and is measured on the schematic at every corner until it is laid out.

| cell | devices | ports |
|---|---|---|
| mos_resistor | MA1 in an isolated p-well over deep n-well (body on X), MA2 from X to VSS | VDD, VSS, X |
| core_mirror | M19 (diode) and M20 (output), common centroid with dummies in a p+ guard ring | IN, OUT, VSS |
| input_path (schematic only) | bias, OTA, class-AB drive and control, cascoded feeds (each a source copy minus a sink copy), catches, clip control, MIM compensation capacitors | VDD, VSS, VIN, A, BP, BN, IBIAS, ICLP, ICLN |
| rectifier (schematic only) | input_path, RA (mos_resistor), two cores (core_mirror) each with a current-steering trim (two more fingers of M20 split over 32 unit cascodes, which the code's bits steer to S or to VDD by their gates, on the line VCT), output mirror M23/M24, RB (MB1/MB2), VREF replica (MR1/MR2) | VDD, VSS, VIN, VREF, VOUT, IBIAS, ICLP, ICLN, TRIMP0 to TRIMP4, TRIMN0 to TRIMN4 |
| rectifier_loop (schematic, for the stability bench) | the rectifier with MO2's gate on its own pin FB and node A on a pin | the rectifier's, then A, FB |

doc/cells.md describes the cells and their benches, doc/input_path.md the input path and what was tried for it, doc/trim.md the gain trim, doc/sizing.md the engine's tables, mismatch fit, current-level study, input-path figures and resistance prediction, and doc/characterisation.md the whole rectifier's transients and clip transfer (runs outside CI).

## Benches of the whole rectifier

Each bench is an ngspice deck in benches/ with its inputs in tests/cases/, and a post script (`.venv/bin/python -m breve_sizer measure BENCH`, or `prediction`) reads the waveforms that it writes and prints the figures. Every bench loads VOUT with 0.5 pF, feeds IBIAS 2 uA and drives VIN from VREF.

| bench | stimulus | figures |
|---|---|---|
| bandwidth | 100 mV sine at 12 frequencies from 100 kHz to 20 MHz | f3db_mhz, where the mean falls through 0.707 of its 100 kHz value, and the ratio at each frequency |
| small_signal | 10 mV, 100 kHz sine | mean_error_pct against (2/pi) x 10 mV, output offset included, signed |
| supply | 100 mV, 100 kHz sine, control currents zero | idd_ua, the mean supply current with IBIAS |
| clip | DC input at VREF +/- 100 mV, each half's control current swept, the other half at zero and at full clip | rising_steps, residual_pct, neg_clip_on_pos_pct, pos_clip_on_neg_pct (magnitudes) |
| prediction | a lone mos_resistor's sweep, and the rectifier's input and clip sweeps | resistance_error_pct, range_error_pct, clip_current_error_pct against the engine's predictions (magnitudes) |
| stability | AC injection between A and FB of rectifier_loop at VREF, VREF +/- 10 mV, +/- 30 mV and +/- 100 mV, with and without the kit's p-well to deep n-well diode on A and VOUT | phase_margin_min_deg (project row, at least 60) |
| feed_error | DC sweep of VIN, copies of RA and the cores at their nodes | feed_error_na at VREF +/- 10 mV (project row, at most 25) |
| catch_move | VIN at VREF, reverse current sunk from BP and BN up to the engine's largest | catch_move_mv (project row, at most 30) |
| trim | the calibration state machine through d_cosim searches TRIMP at VREF + 100 mV and TRIMN at VREF - 100 mV against VREF + 100 mV, between two 100 mV, 100 kHz sines | gain_error_pos_pct, gain_error_neg_pct, asymmetry_pct, untrimmed_asymmetry_pct, steps, converged |
| trim_codes | DC input at VREF +/- 10 mV and +/- 50 mV, each half's code swept from 0 to 31 while the other half holds the nominal code | largest_step_pct (project row, at most 0.75) and falling_steps (project row, none) |

The small_signal bench also runs on 30 fixed-seed Monte Carlo samples as a stretch row. The rows are judged on the schematic (items ROW/schematic) until the rectifier is laid out, and signoff/pending lists every miss with its worst figure.

## Commands

    make        # builds the tables, sizes spec/rectifier.yaml, renders the netlists and draws the layouts into build/
    make test   # builds, builds the trim state machine (make cosim), then runs pytest, the layout rule script and the sign-off run

The tables and mismatch coefficients are cached in build/tables and rebuilt by `make tables` when their generators change. `make SPEC=path/to/spec.yaml` sizes another specification, and `make SIZES_SRC=path/to/sizes.yaml` skips the engine and builds from a sizes file. The engine or the sizes check runs on every `make`, and the netlists and layouts are redrawn whenever the checked sizes differ from the last build, whatever the file's date. A specification or sizes file that is refused stops `make` with one line naming the key, followed by make's own error line, and make exits with status 2. It also removes the sizes, netlists and layouts of the earlier build, so nothing in build/ is left from other sizes. A target outside the range that the engine models (each range and its reason are in spec/rectifier.yaml's comments) is refused the same way, before any table is read, for example `targets.bandwidth: 10 GHz is outside the accepted range (above 100 kHz, up to 50 MHz)`. `make` also stops at once, writing nothing, when `$PDK_ROOT` holds no sky130A.

The engine's own command line is `python3 -m breve_sizer` (its help calls it breve-sizer, and make runs it with .venv/bin/python), with the subcommands size, tables, mismatch, sizes, netlists, prediction and report. `size` writes build/sizing/sizes.json and predictions.json unless `-o` names another sizes.json. Each command writes its outputs whole, and when it refuses its input it removes its own outputs of an earlier run (size its sizes.json, predictions.json and stamp, sizes its sizes.json, netlists the three cell netlists), so nothing stale is left and nothing else in the folder is touched. tables, mismatch and size print a line for each step as it ends (a device and corner, a Monte Carlo run, a current level, a trim corner or an input-path stage). The first `make` on a clean clone took 674 s on one core (tables 231 s, mismatch fit 209 s, engine 213 s, the rest the environment, netlists and layouts), pinned to one core while other jobs ran on the rest of the machine. The tables and the fit use every core that make may use, and the engine's ngspice runs of the trim segments do too. In that run the current-level study took 152 s of the engine's 213 s, 130 s of it the ngspice runs of the trim segments (four attempts at seven corners), and the input path about 51 s. That run was made before the conveyor, whose compensation and figures the engine takes from runs of the rendered path (about 130 s on one core in a later run of `size`). make skips each step while nothing that it reads has changed.

`make check-layout` runs the layout rule script (common centroid, dummies and guard rings) on the drawn cells. `make cosim` builds the trim calibration state machine (rtl/trim_cal.v) with Verilator through ngspice's vlnggen into build/cosim, where the trim bench loads it through d_cosim. `make report` rewrites doc/sizing.md after a sign-off run. `make clean` removes build/.

## Tools

The project needs the sign-off command `signoff`, installed on the machine, together with Magic, netgen, ngspice (with its XSPICE code models and vlnggen script), Verilator, Icarus Verilog (iverilog and vvp, for the state machine's testbench), GNU make, `patch` (the sign-off run applies the planted faults with it) and the sky130A PDK under `$PDK_ROOT`. Python 3.11 or newer runs the project in a virtual environment of its own, .venv, because Debian's python3 refuses `pip install` outside one. `make` creates it with `python3 -m venv` on its first run and installs requirements.txt into it, and installs again whenever requirements.txt changes. Every Python step of make, the tests and the sign-off post script run .venv/bin/python. On Debian the venv module is the package python3-venv, and make stops with one line naming it where it is missing (`make venv` does this step alone, and `make SYSTEM_PYTHON=python3.12` picks another Python). CI runs .ci/run, which installs make, patch and python3-venv with apt where they are missing, then runs `make test` on a clean build.

## Sign-off

`make test` runs pytest, then `make check-layout`, then `signoff run signoff/rectifier.toml`, and prints the pending list, signoff/pending, at the end. The verdict is the last line of the sign-off run, just above the pending list, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. That list names every row, cell and fault of the specification that is not met or not built yet.

`make test` exits 0 on SIGNOFF OPEN when pytest and the layout rule script pass, so a green CI run is not a sign-off. It exits non-zero when any of the three fails.
