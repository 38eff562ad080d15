"""Measurements on ngspice raw files for the PATRA benches."""
