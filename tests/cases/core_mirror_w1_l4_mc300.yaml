# Signed sigma of core_mirror's ratio error over 300 Monte Carlo samples at tt, extracted cell,
# with the core drawn at 1/4 um (a choice of the study before every trim segment counted on the node)
command: signoff sim signoff/rectifier.toml mirror_ratio --corner tt --samples 300
core: {model: nfet_01v8, w: 1.0, l: 4.0, nf: 1, units: 2}
sigma_pct: {1u: 3.05, 5u: 1.44, 10u: 0.996}
