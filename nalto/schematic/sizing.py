"""The one sizing table: every generator asks here for W and L by role.

Regular devices (switchers, st hold/feedback devices, output stage, reset
devices, nst keepers) are uniform, NMOS 0.50u / PMOS 0.75u at L=0.13u, with
no stack scaling: the layout rows are uniform and the gates are small.

The sst weak feedback inverter is the only ratioed part; its lengths are the
keeper's weakness parameter (NMOS L, PMOS L). W is the kit minimum 0.15u.
  - NMOS L=1.0u: about 11 uA at 0.3 V drop, W/L 0.15, which the worst reset
    chain it must lose to (four series 0.75u/0.13u PMOS, W/L ~1.4 at a third
    of the NMOS mobility) beats by about 3x; the chapter also lengthens the
    keeper's NMOS for this reason.
  - PMOS L=0.30u: about 11 uA at 0.3 V drop, weak against any NMOS set stack
    (four series 0.5u/0.13u NMOS) thanks to the mobility ratio.
Both easily outrun leakage (pA) and the 6 uA stress current of the spice check.
The undersized "weakkeeper" test variant uses L=8u for both: 1.4 uA (NMOS) and
0.45 uA (PMOS), below the stress current, so it cannot hold its node."""
from nalto.schematic.netlist import PMOS

L_REG = 0.13
W_N, W_P = 0.50, 0.75
W_KEEP = 0.15
KEEPER_L = (1.0, 0.30)             # (NMOS L, PMOS L) of the sst weak inverter
KEEPER_L_UNDERSIZED = (8.0, 8.0)

REGULAR_ROLES = ("set", "hold1", "reset", "hold0", "out", "rst", "keeper")
WEAK_ROLES = ("weak",)


def size(role: str, model: str, keeper_l: tuple = KEEPER_L) -> tuple:
    """(W, L) in um for a device of this role and model."""
    if role in REGULAR_ROLES:
        return (W_P if model == PMOS else W_N), L_REG
    if role in WEAK_ROLES:
        return W_KEEP, keeper_l[model == PMOS]
    raise ValueError(f"no size for role '{role}'")
