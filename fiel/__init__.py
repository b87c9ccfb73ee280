"""FIEL: measurement, bench and model code of the FIEL integer-N bang-bang digital PLL."""
