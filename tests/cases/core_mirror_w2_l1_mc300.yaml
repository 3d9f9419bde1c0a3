# Signed sigma of core_mirror's ratio error over 300 Monte Carlo samples at tt, extracted cell,
# with the core drawn at the study's sizes for the default specification
command: signoff sim signoff/rectifier.toml mirror_ratio --corner tt --samples 300
core: {model: nfet_01v8, w: 2.0, l: 1.0, nf: 1, units: 2}
sigma_pct: {1u: 5.65, 5u: 4.23, 10u: 3.40}
