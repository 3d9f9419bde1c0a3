# Sizes with a negative MA1 width
targets:
  ra_kohm: 20.0
  vdd: 1.8
devices:
  MA1:
    model: nfet_01v8
    w: -1.36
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
  MB1:
    model: nfet_01v8
    w: 1.36
    l: 4.0
    nf: 1
    units: 1
  MB2:
    model: nfet_01v8
    w: 1.36
    l: 4.0
    nf: 1
    units: 1
  MR1:
    model: nfet_01v8
    w: 1.36
    l: 4.0
    nf: 1
    units: 1
  MR2:
    model: nfet_01v8
    w: 1.36
    l: 4.0
    nf: 1
    units: 1
  M21:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 2
    units: 2
  M22:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 2
    units: 2
  M23:
    model: pfet_01v8
    w: 2.0
    l: 1.0
    nf: 1
    units: 2
  M24:
    model: pfet_01v8
    w: 2.0
    l: 1.0
    nf: 1
    units: 2

# Five binary segments of M20 and M22, LSB first, from 0.42 um units at M20's length
trim:
  bits: 5
  nominal_code: 15
  unit:
    model: nfet_01v8
    w: 0.42
    l: 4.0
  segments:
    - {series: 16, parallel: 1}
    - {series: 8, parallel: 1}
    - {series: 4, parallel: 1}
    - {series: 2, parallel: 1}
    - {series: 1, parallel: 1}
