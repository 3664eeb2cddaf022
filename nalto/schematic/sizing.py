"""The one sizing table: every generator asks here for W and L by role.

Regular devices (switchers, st hold/feedback devices, output stage, reset
devices, nst keepers) are uniform, NMOS 0.50u / PMOS 0.75u at L=0.13u, with
no stack scaling: the layout rows are uniform and the gates are small.

The sst weak feedback inverter is the only ratioed part; its lengths are the
keeper's weakness parameter (NMOS L, PMOS L). W is the kit minimum 0.15u.
  - NMOS L=1.0u (W/L 0.15): it must lose to the worst reset chain (four
    series 0.75u/0.13u PMOS). The NCL gate-styles chapter, section 3.2,
    weakens the feedback inverter the same way, by the NMOS length.
  - PMOS L=0.30u: it must lose to any NMOS set stack (four series
    0.5u/0.13u NMOS).
Both must still hold their node against the stress current of the spice
check (STRESS in nalto/schematic/spicecheck.py). The ngspice walk of every
sst schematic under that stress (tests/test_schematic.py,
test_spice_cell_passes) checks all three. The undersized "weakkeeper" test
variant uses L=8u for both so that it cannot hold against that current
(test_spice_catches_undersized_keeper shows that it loses)."""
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
