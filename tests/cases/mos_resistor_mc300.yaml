# Signed sigmas of the resistor pair over 300 Monte Carlo samples at tt, extracted cell, with the
# unit drawn at the study's sizes for the default specification (RA = 5 kOhm)
command: signoff sim signoff/rectifier.toml resistor_dc --corner tt --samples 300
unit: {model: nfet_01v8, w: 4.86, l: 8.0, nf: 2}
ra_ohm: 5000.0
null_v_sigma_mv: 0.299
r_pos_sigma_pct: 0.0706
