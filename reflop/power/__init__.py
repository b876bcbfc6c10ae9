"""Internal energy over whole clock cycles, in ngspice and in OpenSTA."""

from reflop.power.cycle import Case, CycleEnergy, CycleError, StaEnergy, measure_cycles, sta_energy, within_bound

__all__ = ["Case", "CycleEnergy", "CycleError", "StaEnergy", "measure_cycles", "sta_energy", "within_bound"]
