# Saved block fits for the trim

Each CORNER.json is the fit.json of a model bench design run, `signoff sim crossings/boltmodepll.toml model --corner CORNER`, with the bench of the commit that adds these files and the trim lines before it (schematic with the extracted div23_cml, 23 December 2026). Each lock point carries its own tuning points and charge runs, taken at the code the earlier trim gave there; the loop model scales the charge to other codes by the DC currents. typ_hot is tt at 1.20 V and 125 °C, and fast_hot_mid and fast_hot_high are ff at 125 °C with the passives at bcs, at 1.20 and 1.26 V. Copied unchanged; tests/test_model_bench.py judges the trim on them and tools/trim_sweep.py reads them.
