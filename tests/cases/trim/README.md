# Saved block fits for the trim

Each CORNER.json is the fit.json of a model bench design run, `signoff sim crossings/boltmodepll.toml model --corner CORNER`, on the schematic with the extracted div23_cml. Each lock point carries its own tuning points and charge runs, taken at the code the trim of that run gave there; the loop model scales the charge to other codes by the DC currents. Copied unchanged; tests/test_model_bench.py judges the trim on them and tools/trim_sweep.py reads them.

- typ, slow, fast, slow_cold, fast_hot, typ_hot, fast_hot_mid, fast_hot_high: runs of 23 December 2026 with the bench of commit 256d4f6 and the trim with one line a mode before it. typ_hot is tt at 1.20 V and 125 °C, and fast_hot_mid and fast_hot_high are ff at 125 °C with the passives at bcs, at 1.20 and 1.26 V.
- typ_hot_1v14, typ_hot_1v17, typ_120c: runs of 23 December 2026 with the bench of commit cff3dfa and the trim with two lines a mode (typ_hot_1v17 with lockdet's supply behind 1 ohm). They are tt at 125 °C and 1.14 and 1.17 V, and tt at 120 °C and 1.20 V.
