"""Sizing of the op-amp: device tables, hand equations and their comparison with ngspice."""
