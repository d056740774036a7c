"""Characterisation of the row cells with ngspice on the netlists of signoff extract."""
