"""LATOS measurements: ngspice raw files, amplitude, tone search and the calibration model."""
