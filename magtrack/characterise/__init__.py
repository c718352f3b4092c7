"""Characterisation: Liberty tables from ngspice runs on extracted cells."""
