# Signed sigma of core_mirror's ratio error over 300 Monte Carlo samples at tt, extracted cell,
# with the core drawn at 0.5/4 um (the study's choice before the mismatch fit took the device size)
command: signoff sim signoff/rectifier.toml mirror_ratio --corner tt --samples 300
core: {model: nfet_01v8, w: 0.5, l: 4.0, nf: 2, units: 2}
sigma_pct: {1u: 3.34, 5u: 1.59, 10u: 1.11}
