"""Small designs mapped in Yosys and timed in OpenSTA on reflop's written cells."""

from reflop.mapping.flow import FLOP, GATE, Mapping, MappingError, run_mapping

__all__ = ["FLOP", "GATE", "Mapping", "MappingError", "run_mapping"]
