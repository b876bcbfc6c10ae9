"""Leakage states and internal energy tables of a characterised cell."""

from dataclasses import dataclass, field


@dataclass
class LeakageState:
    when: str                       # Liberty condition on the pins, as the kit writes it
    levels: dict                    # input pin -> 0 or 1
    stored: int | None              # stored value of the ff or latch; None for a combinational cell
    power: float                    # watts, drawn from the supplies
    supply: float                   # amperes into the cell from the power and n-well supplies
    ground: float                   # amperes out of the cell into the ground and p-well supplies
    nodes: dict = field(default_factory=dict)    # storage node and output -> volts at the end


@dataclass
class EnergyTable:
    pin: str                        # the pin whose internal_power group holds the table
    related_pin: str                # "" for an input pin's own table
    when: str
    index_1: list                   # input transition, seconds
    index_2: list                   # output load, farads; empty for an input pin's table
    rise: list | None               # joules, rows over index_1, one column per index_2 entry (one if empty);
                                    # None for an edge the arc never makes (a clear arc has no rise)
    fall: list
    states: list = field(default_factory=list)   # per held state, where the table is their mean
