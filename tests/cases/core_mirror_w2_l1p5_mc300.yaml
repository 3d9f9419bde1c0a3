# Signed sigma of core_mirror's ratio error over 300 Monte Carlo samples at tt, extracted cell,
# with the core drawn at 2/1.5 um (a choice of the study before the trim budget held its largest step)
command: signoff sim signoff/rectifier.toml mirror_ratio --corner tt --samples 300
core: {model: nfet_01v8, w: 2.0, l: 1.5, nf: 1, units: 2}
sigma_pct: {1u: 4.63, 5u: 3.20, 10u: 2.45}
