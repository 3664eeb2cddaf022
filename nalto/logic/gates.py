"""The NCL gates as data, and the parser for cell names.

A gate is a weighted threshold function THmnWw1w2.. (A carries w1, B w2, ..)
or one of the three non-threshold gates given by their set functions. Suffix
`n`/`d` adds an active-high RST that forces Z to 0/1; suffix `b` inverts Z."""
import re
from dataclasses import dataclass
from itertools import combinations

from nalto.paths import NaltoError

INPUTS = "ABCD"
STYLES = {"st": "original static", "nst": "new static",
          "sst": "semi-static", "dyn": "dynamic (speed reference only)"}
LIBRARY_STYLES = ("st", "nst", "sst")   # dyn never enters the library views
DRIVES = ("1",)

# The 24 threshold gates of the standard library: name -> (m, weights).
THRESHOLD = {
    "th12": (1, (1, 1)), "th22": (2, (1, 1)),
    "th13": (1, (1, 1, 1)), "th23": (2, (1, 1, 1)), "th33": (3, (1, 1, 1)),
    "th23w2": (2, (2, 1, 1)), "th33w2": (3, (2, 1, 1)),
    "th14": (1, (1, 1, 1, 1)), "th24": (2, (1, 1, 1, 1)),
    "th34": (3, (1, 1, 1, 1)), "th44": (4, (1, 1, 1, 1)),
    "th24w2": (2, (2, 1, 1, 1)), "th34w2": (3, (2, 1, 1, 1)),
    "th44w2": (4, (2, 1, 1, 1)), "th34w3": (3, (3, 1, 1, 1)),
    "th44w3": (4, (3, 1, 1, 1)), "th24w22": (2, (2, 2, 1, 1)),
    "th34w22": (3, (2, 2, 1, 1)), "th44w22": (4, (2, 2, 1, 1)),
    "th54w22": (5, (2, 2, 1, 1)), "th34w32": (3, (3, 2, 1, 1)),
    "th54w32": (5, (3, 2, 1, 1)), "th44w322": (4, (3, 2, 2, 1)),
    "th54w322": (5, (3, 2, 2, 1)),
}
# The three gates that are not threshold functions, by their set function
# (sum of products over A..D); only their truth table is used from here on.
SPECIAL = {"thxor0": ("AB", "CD"), "thand0": ("AB", "BC", "AD"),
           "th24comp": ("AC", "BC", "AD", "BD")}
BASE_GATES = tuple(THRESHOLD) + tuple(SPECIAL)   # the 27 NCL gates

_TH_RE = re.compile(r"^th(\d)(\d)(?:w(\d+))?([nd])?(b)?$")
_SP_RE = re.compile(r"^(thxor0|thand0|th24comp)([nd])?(b)?$")


@dataclass(frozen=True)
class Gate:
    base: str                 # e.g. "th23w2"
    n: int                    # number of data inputs
    m: int = 0                # threshold (0 for the special gates)
    weights: tuple = ()
    reset: str = ""           # "", "n" (RST -> Z=0) or "d" (RST -> Z=1)
    inverted: bool = False    # "b": Z is the complement of the NCL output

    @property
    def name(self) -> str:
        return self.base + self.reset + ("b" if self.inverted else "")

    @property
    def inputs(self) -> list:
        return list(INPUTS[:self.n])

    @property
    def pins(self) -> list:
        return self.inputs + (["RST"] if self.reset else []) + ["Z", "VDD", "VSS"]

    def set_true(self, ones) -> bool:
        """Set function on the set of asserted input names."""
        ones = set(ones)
        if self.base in SPECIAL:
            return any(set(t) <= ones for t in SPECIAL[self.base])
        return sum(w for x, w in zip(INPUTS, self.weights) if x in ones) >= self.m

    def vectors(self):
        """Every input vector as a frozenset of asserted inputs."""
        ins = self.inputs
        return [frozenset(c) for k in range(len(ins) + 1) for c in combinations(ins, k)]


def parse_gate(gate: str) -> Gate:
    g = gate.lower()
    sp = _SP_RE.match(g)
    if sp:
        return Gate(sp.group(1), 4, reset=sp.group(2) or "", inverted=bool(sp.group(3)))
    mt = _TH_RE.match(g)
    if not mt:
        raise NaltoError(f"unknown NCL gate '{gate}': expected THmn[wW..][n|d][b] "
                         f"or one of {', '.join(SPECIAL)}")
    m, n, wtxt, rst, inv = int(mt.group(1)), int(mt.group(2)), mt.group(3), mt.group(4), mt.group(5)
    if not 1 <= n <= 4:
        raise NaltoError(f"gate '{gate}': {n} inputs; NCL gates have 1 to 4 inputs")
    ws = [int(c) for c in (wtxt or "")]
    if len(ws) > n:
        raise NaltoError(f"gate '{gate}': {len(ws)} weights for {n} inputs")
    if any(w < 2 for w in ws):
        raise NaltoError(f"gate '{gate}': listed weights must be 2 or more (weight 1 is implicit)")
    weights = tuple(ws + [1] * (n - len(ws)))
    if m < 1 or m > sum(weights):
        raise NaltoError(f"gate '{gate}': threshold {m} is above the sum of weights "
                         f"{sum(weights)}, the output could never be set")
    base = f"th{m}{n}" + (f"w{wtxt}" if wtxt else "")
    if base not in THRESHOLD or THRESHOLD[base] != (m, weights):
        raise NaltoError(f"gate '{gate}' is not one of the 27 NCL gates")
    return Gate(base, n, m, weights, rst or "", bool(inv))


@dataclass(frozen=True)
class CellName:
    gate: Gate
    style: str
    drive: str
    variant: str = ""         # e.g. "weakkeeper": test-only cells, never in the library

    @property
    def name(self) -> str:
        v = f"_{self.variant}" if self.variant else ""
        return f"nalto_{self.gate.name}_{self.style}_{self.drive}{v}"


VARIANTS = ("", "weakkeeper")


def parse_cell(cell: str) -> CellName:
    parts = cell.split("_")
    if len(parts) not in (4, 5) or parts[0] != "nalto":
        raise NaltoError(f"bad cell name '{cell}': expected nalto_<gate>_<style>_<drive>")
    gate = parse_gate(parts[1])
    style, drive = parts[2], parts[3]
    variant = parts[4] if len(parts) == 5 else ""
    if style not in STYLES:
        raise NaltoError(f"cell '{cell}': unknown style '{style}' (known: {', '.join(STYLES)})")
    if drive not in DRIVES:
        raise NaltoError(f"cell '{cell}': unknown drive '{drive}' (known: {', '.join(DRIVES)})")
    if variant not in VARIANTS or (variant == "weakkeeper" and style != "sst"):
        raise NaltoError(f"cell '{cell}': unknown variant '{variant}' "
                         "(only sst cells have a _weakkeeper test variant)")
    return CellName(gate, style, drive, variant)


# The gates this release builds: the first twelve plus reset and inverted forms.
RELEASE_GATES = ("th12", "th22", "th13", "th23", "th33", "th23w2", "th33w2", "th34w2",
                 "th44", "th24comp", "thxor0", "thand0", "th22n", "th22d", "th12b")


def library_cells(styles=LIBRARY_STYLES) -> list:
    return [f"nalto_{g}_{s}_1" for g in RELEASE_GATES for s in styles]
