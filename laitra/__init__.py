"""Laitra, a 4.0 GHz quadrature clock PLL on SKY130."""
