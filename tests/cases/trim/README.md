# Saved block fits for the trim

Each CORNER.json is the fit.json of a model bench design run, `signoff sim signoff/boltmodepll.toml model --corner CORNER` (typ_hot, at tt, 1.20 V and 125 °C, from a models configuration that adds that corner), on commits e6650a8 and 861c9da of 22 December 2026, which differ in the fit only in letting fast_hot finish without a lockdet window. Schematic with the extracted div23_cml. Copied unchanged; tests/test_model_bench.py judges the trim on them and tools/trim_sweep.py reads them.
