# Starting sizes from the architecture's starting point, read until the sizing engine writes its own.
# RA = 20 kOhm at tt 27 C. The probed W/L 1/4 pair gives 28.3 kOhm, and the resistor bench on the
# schematic gives 20.08 kOhm at W = 1.35 um and 19.76 kOhm at 1.37 um, so the unit is 1.36/4
# (widths must lie on the 10 nm finger grid).
targets:
  ra_kohm: 20.0
  vdd: 1.8

# Widths and lengths in um; w is the width of one finger.
devices:
  MA1:
    model: nfet_01v8
    w: 1.36
    l: 4.0
    nf: 1
    units: 1
  MA2:
    model: nfet_01v8
    w: 1.36
    l: 4.0
    nf: 1
    units: 1
  M19:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 2
    units: 2
  M20:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 2
    units: 2
