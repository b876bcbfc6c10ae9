"""Small designs mapped in Yosys and timed in OpenSTA on reflop's written cells."""

from reflop.mapping.designs import DESIGNS, FLOP, GATE, INVERTER, Design
from reflop.mapping.flow import Mapping, MappingError, run_mapping

__all__ = ["DESIGNS", "FLOP", "GATE", "INVERTER", "Design", "Mapping", "MappingError", "run_mapping"]
