"""The ring oscillator and chain checks of a written cell, in ngspice and in OpenSTA."""
