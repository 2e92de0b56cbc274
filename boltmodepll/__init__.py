"""Measurement and model code for the boltmodepll benches."""
