"""Measurement and model code of the helquad quadrature LO source."""
