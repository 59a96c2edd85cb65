"""Aurbit measurement scripts: read ngspice waveforms, print figures."""
