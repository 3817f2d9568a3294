# ------------------------------------------------------------------
# models.py : logic and arc models of lowtide cells
# ------------------------------------------------------------------

from dataclasses import dataclass, field

PG_PINS = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]


@dataclass
class ArcModel:
    related: str
    output: str
    kind: str                 # static or phase
    sense: str
    state: str = None         # phase arcs: input that pulses before the measured edge
    opposite: str = None      # phase arcs: input that pulses in the period before
    when: str = None


@dataclass
class CellModel:
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)   # output -> function
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)   # (when, inputs held high)
    latch: tuple = None
    start: list = field(default_factory=list)     # nodes low at power-up
    pg_pins: list = field(default_factory=lambda: list(PG_PINS))

    @property
    def has_logic(self):
        return bool(self.outputs)
