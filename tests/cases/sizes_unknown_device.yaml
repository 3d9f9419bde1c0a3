# Sizes with M20 renamed to M25, which no cell of this release has
targets:
  ra_kohm: 20.0
  vdd: 1.8
feed: conveyor

devices:
  # Input path, the class-AB conveyor, as the engine sized it for spec/rectifier.yaml
  MBI1:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 8
    units: 1
  MBI2:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 4
    units: 1
  MBI5:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 1
    units: 1
  MBI6:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 1
    units: 1
  MBI8:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 1
    units: 1
  MO1:
    model: nfet_01v8_lvt
    w: 4.0
    l: 1.0
    nf: 2
    units: 1
  MO2:
    model: nfet_01v8_lvt
    w: 4.0
    l: 1.0
    nf: 2
    units: 1
  MO3:
    model: nfet_01v8
    w: 2.0
    l: 4.0
    nf: 32
    units: 1
  MO8:
    model: nfet_01v8
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO9:
    model: nfet_01v8
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO8C:
    model: nfet_01v8
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO9C:
    model: nfet_01v8
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO11:
    model: nfet_01v8
    w: 0.5
    l: 16.0
    nf: 1
    units: 1
  MC1:
    model: nfet_01v8
    w: 1.0
    l: 1.0
    nf: 8
    units: 1
  MC3:
    model: nfet_01v8
    w: 1.0
    l: 0.5
    nf: 1
    units: 1
  MC3C:
    model: nfet_01v8_lvt
    w: 1.0
    l: 0.5
    nf: 8
    units: 1
  MC4:
    model: nfet_01v8
    w: 1.0
    l: 1.0
    nf: 1
    units: 1
  MCN:
    model: nfet_01v8_lvt
    w: 0.5
    l: 16.0
    nf: 1
    units: 1
  M2:
    model: nfet_01v8
    w: 1.0
    l: 0.5
    nf: 4
    units: 1
  M2C:
    model: nfet_01v8_lvt
    w: 1.0
    l: 0.5
    nf: 32
    units: 1
  M6N:
    model: nfet_01v8
    w: 1.0
    l: 0.5
    nf: 4
    units: 1
  M6NC:
    model: nfet_01v8_lvt
    w: 1.0
    l: 0.5
    nf: 32
    units: 1
  M7N:
    model: nfet_01v8
    w: 1.0
    l: 0.5
    nf: 4
    units: 1
  M7NC:
    model: nfet_01v8_lvt
    w: 1.0
    l: 0.5
    nf: 32
    units: 1
  M10:
    model: nfet_01v8
    w: 4.0
    l: 2.0
    nf: 2
    units: 1
  M10C:
    model: nfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  M11:
    model: nfet_01v8
    w: 4.0
    l: 2.0
    nf: 2
    units: 1
  M11C:
    model: nfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MK1:
    model: nfet_01v8
    w: 4.0
    l: 0.5
    nf: 1
    units: 1
  MK2:
    model: nfet_01v8
    w: 4.0
    l: 0.5
    nf: 1
    units: 1
  MKA1:
    model: nfet_01v8_lvt
    w: 5.43
    l: 0.5
    nf: 2
    units: 1
  MKA2:
    model: nfet_01v8_lvt
    w: 5.43
    l: 0.5
    nf: 2
    units: 1
  MCL1:
    model: nfet_01v8
    w: 4.0
    l: 1.0
    nf: 4
    units: 1
  MCL2:
    model: nfet_01v8
    w: 4.0
    l: 1.0
    nf: 4
    units: 1
  MCL3:
    model: nfet_01v8
    w: 4.0
    l: 1.0
    nf: 4
    units: 1
  MCL4:
    model: nfet_01v8
    w: 4.0
    l: 1.0
    nf: 4
    units: 1
  MBI3:
    model: pfet_01v8
    w: 2.0
    l: 4.0
    nf: 4
    units: 1
  MBI4:
    model: pfet_01v8
    w: 2.0
    l: 4.0
    nf: 1
    units: 1
  MBI7:
    model: pfet_01v8
    w: 2.0
    l: 4.0
    nf: 1
    units: 1
  MBI9:
    model: pfet_01v8
    w: 2.0
    l: 4.0
    nf: 1
    units: 1
  MO4:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO5:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO6:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO7:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO4C:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO5C:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO6C:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO7C:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 2
    units: 1
  MO10:
    model: pfet_01v8_lvt
    w: 0.5
    l: 4.0
    nf: 1
    units: 1
  MC2:
    model: pfet_01v8_lvt
    w: 2.0
    l: 0.5
    nf: 8
    units: 1
  MC5:
    model: pfet_01v8
    w: 2.0
    l: 0.5
    nf: 1
    units: 1
  MC5C:
    model: pfet_01v8_lvt
    w: 2.0
    l: 0.5
    nf: 8
    units: 1
  MC6:
    model: pfet_01v8_lvt
    w: 2.0
    l: 0.5
    nf: 1
    units: 1
  MCP:
    model: pfet_01v8_lvt
    w: 0.5
    l: 16.0
    nf: 1
    units: 1
  M3:
    model: pfet_01v8
    w: 2.0
    l: 0.5
    nf: 4
    units: 1
  M3C:
    model: pfet_01v8_lvt
    w: 2.0
    l: 0.5
    nf: 32
    units: 1
  M6P:
    model: pfet_01v8
    w: 2.0
    l: 0.5
    nf: 4
    units: 1
  M6PC:
    model: pfet_01v8_lvt
    w: 2.0
    l: 0.5
    nf: 32
    units: 1
  M7P:
    model: pfet_01v8
    w: 2.0
    l: 0.5
    nf: 4
    units: 1
  M7PC:
    model: pfet_01v8_lvt
    w: 2.0
    l: 0.5
    nf: 32
    units: 1
  M8:
    model: pfet_01v8
    w: 4.0
    l: 2.0
    nf: 12
    units: 1
  M8C:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 12
    units: 1
  M9:
    model: pfet_01v8
    w: 4.0
    l: 2.0
    nf: 12
    units: 1
  M9C:
    model: pfet_01v8_lvt
    w: 4.0
    l: 0.5
    nf: 12
    units: 1
  MKL1:
    model: pfet_01v8
    w: 0.5
    l: 8.0
    nf: 1
    units: 1
  MKL2:
    model: pfet_01v8
    w: 0.5
    l: 8.0
    nf: 1
    units: 1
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
  M25:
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


# Loop compensation, as the engine sized it for spec/rectifier.yaml
capacitors:
  CM1:
    model: cap_mim_m3_1
    w: 14.14
    l: 14.14
  CM2:
    model: cap_mim_m3_1
    w: 14.14
    l: 14.14

trim:
  bits: 5
  nominal_code: 15
  fingers: 2
  cascode:
    model: nfet_01v8_lvt
    w: 4.0
    l: 4.0
  bias:
    model: nfet_01v8
    w: 0.42
    l: 16.0
    nf: 8
