"""apafrac: fractional-N clock PLL, SG13G2."""
