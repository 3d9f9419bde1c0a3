# Studies

These runs back figures in Central cells, Input path, Characterisation and Design review that no bench or test gives. They are not part of CI. Each reads the build in build/ (run `make` first) and runs in temporary folders. Apart from the plots of characterise.py, which it writes into doc/figures, they write nothing into the repository, so their results are only what they print. Run them from the top of the repository, with `$PDK_ROOT` set as for `make`.

| study | what it shows | command | time |
|---|---|---|---|
| abutment_drc.tcl | DRC error count of two mos_resistor copies abutted at Magic's bounding box, in five arrangements and alone, under Magic's full deck, and whether the two X strips meet | `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc studies/abutment_drc.tcl </dev/null` | 4 s |
| abutment_gaps.py | closest approach of each layer between the same two copies, read from the GDS, including psdm, which Magic does not keep | `.venv/bin/python studies/abutment_gaps.py --box X0 Y0 X1 Y1` | 1 s |
| conveyor.py | idle currents, loop gain at 100 kHz, phase margin and crossing at VREF, +/- 10, +/- 30 and +/- 100 mV, feed DC errors, tracking at 10 mV and 100 kHz, the cores' 10 MHz mean over 100 kHz and the supply of the hand-sized conveyor in conveyor.spice, with RA and two cores, at the seven corners | `.venv/bin/python studies/conveyor.py` | 13 to 25 s a corner |
| mirror.py sigma | signed ratio sigma of 300 core mirrors at tt_mm, with each unit as one nf-finger instance and with every finger an instance of its own (as Magic extracts it), against the engine | `.venv/bin/python studies/mirror.py sigma` | 3 min |
| mirror.py drain | mirror error with OUT at a fixed 0.9 V and 10 uA at the 125 C corners, for the first cells' core and the drawn one | `.venv/bin/python studies/mirror.py drain` | 25 s |
| mirror.py shift | ratio_shift_300mv_pct of the mirror bench at tt on a schematic 1/4 um core | `.venv/bin/python studies/mirror.py shift` | 5 s |
| characterise.py transient | VIN, node A and VOUT of the whole rectifier at 100 mV peak and tt: 100 kHz and 1 MHz with the control currents at zero, 1 MHz with the reference paper's Figure 4 currents, and 100 kHz with those currents scaled to our RA; peaks, mean, ripple and supply of the last period, and three plots | `.venv/bin/python studies/characterise.py transient` | 1 min |
| characterise.py clip | output against both control currents together at tt, ss 125 C and ff -40 C: DC at +/-100 mV swept to 1.25 times the engine's full clip, and each half's peak at 100 kHz at the points of the reference paper's Table 1; rising steps, full clip and residual, and one plot | `.venv/bin/python studies/characterise.py clip` | 6 to 8 min |
| trim_drift.py | the trim bench at tt, then each half's gain error and the asymmetry at every corner with those codes held on DC pins | `.venv/bin/python studies/trim_drift.py` | 1.5 min |

The times are those of our runs on two cores, longer while other jobs shared the machine. The conveyor, mirror and characterisation studies use at most two ngspice processes at once (`--jobs` changes that for the conveyor and characterisation), each with one thread, and the Monte Carlo decks have fixed seeds.

## Abutment

abutment_drc.tcl reads build/gds/mos_resistor.gds, or the GDS named by `BREVE_GDS`. It prints the box it abuts at, and abutment_gaps.py must be given the same box with `--box`. Magic's box is 5 nm wider than the GDS's own on the MA2 side, because Magic derives a p-well there when it reads the GDS. At the GDS's own box (no `--box`) the gaps on that side are 5 nm smaller.

The first cells' 1.36/4 um unit is drawn from its sizes file in a scratch folder, as the Makefile draws the engine's unit, and then checked the same way:

    mkdir -p /tmp/starting
    .venv/bin/python -m breve_sizer sizes tests/cases/sizes_starting.yaml -o /tmp/starting/sizes.json
    top=$PWD; (cd /tmp/starting && BREVE_SIZES=sizes.json BREVE_GDS=mos_resistor.gds \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $top/layout/mos_resistor.tcl </dev/null)
    BREVE_GDS=/tmp/starting/mos_resistor.gds \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc studies/abutment_drc.tcl </dev/null
    .venv/bin/python studies/abutment_gaps.py /tmp/starting/mos_resistor.gds --box 0 -3.135 15.3 3.135

## Conveyor

conveyor.py runs conveyor.sp, which holds the hand-sized conveyor of conveyor.spice with build/netlists/mos_resistor.spice on node A and a build/netlists/core_mirror.spice on each of BP and BN, the cores' outputs at 1.2 V. The loop is broken at MO2's gate as in the stability bench. Each size at the top of conveyor.spice can be changed for one run with `--set NAME=VALUE`, and `--json` prints every figure. Its figures are in Input path (Conveyor study).

## Characterisation

characterise.py renders nothing itself. It runs build/netlists/rectifier.spice with mos_resistor.spice, core_mirror.spice and the nominal trim code in trim_code.param, with VIN referred to VREF through a unity VCVS, IBIAS at 2 uA and 0.5 pF on VOUT, and scales the reference paper's control currents by the engine's full-clip current in build/sizing/predictions.json. Its plots need matplotlib, which is installed into the project's environment with `.venv/bin/python -m pip install matplotlib`. It is not in requirements.txt because CI does not plot. `--figures` writes the plots to another folder, and `clip --no-transient` runs the DC sweeps alone (about 1 min).

The sine runs keep the periods after at least 30 us (and at least three periods) and print how far the mean moved over the last period, which stayed at or under 0.01% wherever the output exceeds 1 mV.
