# breve-sizer

breve-sizer sizes, draws and checks a current-mode full-wave rectifier with current-controlled clipping on the SKY130 PDK at 1.8 V. It follows the all-MOS rectifier of the reference paper on the current-controlled-power technique. A saturated MOS pair turns the input voltage into a current, mirror chains copy that current into one core per half-wave, and an output MOS pair turns the rectified current back into a voltage.

The project is built up one block at a time. This release has the two central cells, with their schematics rendered by Jinja2 from a sizes file and their layouts drawn by Magic Tcl generators that read the same file.

| cell | devices | ports |
|---|---|---|
| mos_resistor | MA1 in an isolated p-well over deep n-well (body on X), MA2 from X to VSS | VDD, VSS, X |
| core_mirror | M19 (diode) and M20 (output), common centroid with dummies in a p+ guard ring | IN, OUT, VSS |

Until the sizing engine exists, both cells read spec/starting_sizes.yaml. doc/cells.md describes the cells and their benches.

## Commands

    make        # checks the sizes, renders the netlists and draws the layouts into build/
    make test   # builds, then runs pytest and the sign-off run

`make check-layout` runs the layout rule script (common centroid, dummies and guard rings) on the drawn cells. `make clean` removes build/.

## Tools

The project needs the sign-off command `signoff`, installed on the machine, together with Magic, netgen, ngspice and the sky130A PDK under `$PDK_ROOT`. Python 3.11 or newer needs the packages in requirements.txt (`python3 -m pip install -r requirements.txt`). CI runs .ci/run, which installs them and runs `make test`.

`make test` calls `signoff run signoff/rectifier.toml`. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints. That list names every row, cell and fault of the specification that is not met or not built yet.
