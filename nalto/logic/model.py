"""Reference behaviour of an NCL gate: a weighted threshold gate with
hysteresis. Every functional check of a netlist, layout or view compares
against this model and nothing else.

The NCL state q rises when the set function is true, falls when all data
inputs are 0, and holds otherwise. RST (n/d variants, active high) forces
Z to 0 (n) or 1 (d). Z = q, or not q for the inverted (b) gates."""
from itertools import product

from nalto.logic.gates import parse_gate


class GateModel:
    def __init__(self, gate):
        self.gate = parse_gate(gate) if isinstance(gate, str) else gate

    @property
    def inputs(self) -> list:
        """Input pins in order, RST last on reset variants."""
        return self.gate.inputs + (["RST"] if self.gate.reset else [])

    def _ones(self, inputs) -> set:
        missing = [x for x in self.gate.inputs if x not in inputs]
        if missing:
            raise ValueError(f"{self.gate.name}: inputs missing: {missing}")
        return {x for x in self.gate.inputs if inputs[x]}

    def set_true(self, inputs: dict) -> bool:
        return self.gate.set_true(self._ones(inputs))

    def reset_true(self, inputs: dict) -> bool:
        """All data inputs 0 (the NCL reset function, not the RST pin)."""
        return not self._ones(inputs)

    def next_z(self, inputs: dict, z_prev: int) -> int:
        g = self.gate
        if g.reset and inputs.get("RST", 0):
            return 1 if g.reset == "d" else 0
        q = int(z_prev) ^ g.inverted
        if self.set_true(inputs):
            q = 1
        elif self.reset_true(inputs):
            q = 0
        return q ^ g.inverted

    def vectors(self):
        """Every input vector as a dict over self.inputs."""
        for bits in product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def run(self, sequence, z0: int = 0) -> list:
        """Z after each input vector of a sequence, starting from Z=z0."""
        out, z = [], z0
        for v in sequence:
            z = self.next_z(v, z)
            out.append(z)
        return out
