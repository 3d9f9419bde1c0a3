# Starting sizes from the architecture's starting point, read until the sizing engine writes its own.
# RA = 20 kOhm at tt 27 C: the probed W/L 1/4 pair gives 28.3 kOhm, so W/L is scaled by 28.3/20.
targets:
  ra_kohm: 20.0
  vdd: 1.8

# Widths and lengths in um; w is the width of one finger.
devices:
  MA1:
    model: nfet_01v8
    w: 1.42
    l: 4.0
    nf: 1
    units: 1
  MA2:
    model: nfet_01v8
    w: 1.42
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
