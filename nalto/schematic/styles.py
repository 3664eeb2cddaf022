"""Schematic generators: cell name -> transistor netlist (Subckt).

Every style builds the networks that drive the internal node `zb` (low when
the NCL state is asserted) from the derived equations; a shared wrapper adds
the output stage, the inverted output (b) and the reset (n/d):
  - plain: Z = not zb, and Z is also the feedback net of the hold devices;
  - b: q = not zb is the feedback net, Z = not q (or Z = zb itself when the
    style needs no feedback, e.g. TH12b is a NOR);
  - n/d: RST forces the state node zb itself (not just Z), so the state is
    right when RST is released; driving zb low costs 2 devices (NMOS on RST,
    PMOS on RST heading the pull-up), driving it high 4 (RST inverter, PMOS
    on rstb, NMOS on rstb footing the pull-down), as in the chapter's TH22n."""
from itertools import combinations, permutations
from pathlib import Path

from nalto.logic.equations import factor, hold0_sop, leaves, set_sop, sop_str, tree_str
from nalto.logic.gates import STYLES, Gate, parse_cell
from nalto.paths import CDL_DIR, NaltoError
from nalto.schematic.builder import Builder
from nalto.schematic.netlist import Subckt, write_atomic
from nalto.schematic.sizing import KEEPER_L, KEEPER_L_UNDERSIZED


def _single_literals(g: Gate) -> set:
    return {x for t in set_sop(g) if len(t) == 1 for x in t}


def needs_hold(g: Gate) -> bool:
    """A TH1n gate (set = OR of all inputs) has no state: no hold networks."""
    return _single_literals(g) != set(g.inputs)


# ------------------------------------------------------------ original static
def st_pulldown_plan(g: Gate):
    """Set network plus Z in series with hold1. Inputs that set the gate on
    their own need no hold1 device. Where a set branch ends (VSS side) in a
    parallel group, a Z device may tap the node above that group and reuse
    it (the chapter's TH23 sharing); taps are chosen only where they save."""
    tree = factor(set_sop(g))
    hold = [x for x in g.inputs if x not in _single_literals(g)]
    branches = list(tree[1]) if tree[0] == "p" else [tree]
    groups = {}
    for i, br in enumerate(branches):
        if br[0] != "s":
            continue
        last = br[1][-1]
        group = [last] if last[0] == "v" else list(last[1]) if last[0] == "p" else []
        if group and all(c[0] == "v" for c in group):
            groups[i] = {c[1] for c in group} & set(hold)
    best = ((1 + len(hold)) if hold else 0, ())
    for k in range(1, len(groups) + 1):
        for taps in combinations(sorted(groups), k):
            covered = set().union(*(groups[i] for i in taps))
            rest = [x for x in hold if x not in covered]
            cost = len(taps) + (1 + len(rest) if rest else 0)
            if cost < best[0]:
                best = (cost, taps)
    taps = best[1]
    covered = set().union(*(groups[i] for i in taps)) if taps else set()
    rest = [x for x in hold if x not in covered]
    return branches, taps, rest, best[0]


def st_pulldown(g, b, zb, fb, bot):
    branches, taps, rest, _ = st_pulldown_plan(g)
    for i, br in enumerate(branches):
        if i in taps:
            upper = br[1][:-1]
            n = b.net("n")
            b.tree(upper[0] if len(upper) == 1 else ("s", upper), zb, n, "n", "set")
            b.tree(br[1][-1], n, bot, "n", "set")
            b.dev("n", zb, fb, n, "hold1")              # Z taps the shared group
        else:
            b.tree(br, zb, bot, "n", "set")
    if rest:
        h = b.net("n")
        b.dev("n", zb, fb, h, "hold1")
        b.tree(("p", tuple(("v", x) for x in rest)) if len(rest) > 1 else ("v", rest[0]),
               h, bot, "n", "hold1")


def chain_order(g: Gate) -> tuple:
    """Reset chain from VDD down to zb in reverse input order, so that seen
    from zb it meets the inputs in the same order as the set network does
    (A next to zb): the two rows then share gate columns in the layout."""
    return tuple(reversed(g.inputs))


def st_pullup_plan(g: Gate):
    """Reset chain plus Z' in series with hold0. A hold0 term equal to the
    whole reset term is redundant. Hold0 terms that share a head with the
    reset chain hang off the chain node below that head (TH23: Z' from the
    node under A'B' covers A'B' with one device); the cheapest order wins."""
    terms = [t for t in hold0_sop(g) if t != frozenset(g.inputs)]
    if not terms:
        return 0, (chain_order(g), 0, None, None)
    best = (1 + leaves(factor(terms)), (chain_order(g), 0, None, frozenset(terms)))
    for perm in permutations(chain_order(g)):
        for k in range(1, len(perm)):
            prefix = frozenset(perm[:k])
            grp = [t for t in terms if prefix <= t]
            if not grp:
                continue
            quot = frozenset(t - prefix for t in grp)
            rest = frozenset(t for t in terms if not prefix <= t)
            cost = 1 + (0 if frozenset() in quot else leaves(factor(quot)))
            cost += 1 + leaves(factor(rest)) if rest else 0
            if cost < best[0]:
                best = (cost, (perm, k, quot, rest))
    return best


def st_pullup(g, b, zb, fb, top, bot):
    _, (perm, k, quot, rest) = st_pullup_plan(g)
    nodes = b.chain(list(perm), top, zb, "p", "reset")
    if k:
        if frozenset() in quot:
            b.dev("p", zb, fb, nodes[k], "hold0")
        else:
            m = b.net("p")
            b.tree(factor(quot), nodes[k], m, "p", "hold0")
            b.dev("p", zb, fb, m, "hold0")
    if rest:
        h = b.net("p")
        b.tree(factor(rest), top, h, "p", "hold0")
        b.dev("p", zb, fb, h, "hold0")


def core_st(g, b, zb, fb, top, bot):
    tree = factor(set_sop(g))
    if not needs_hold(g):
        b.tree(tree, zb, bot, "n", "set")
        b.chain(list(chain_order(g)), top, zb, "p", "reset")
        return
    st_pulldown(g, b, zb, fb, bot)
    st_pullup(g, b, zb, fb, top, bot)


# ------------------------------------------------------- semi-static, dynamic
def core_sst(g, b, zb, fb, top, bot):
    b.tree(factor(set_sop(g)), zb, bot, "n", "set")
    b.chain(list(chain_order(g)), top, zb, "p", "reset")
    if needs_hold(g):                 # weak feedback inverter fb -> zb
        b.dev("p", zb, fb, "VDD", "weak")
        b.dev("n", zb, fb, "VSS", "weak")


def core_dyn(g, b, zb, fb, top, bot):
    b.tree(factor(set_sop(g)), zb, bot, "n", "set")
    b.chain(list(chain_order(g)), top, zb, "p", "reset")


def _core_nst(g, b, zb, fb, top, bot):
    from nalto.schematic.nst import core_nst
    core_nst(g, b, zb, fb, top, bot)


CORES = {"st": core_st, "nst": _core_nst, "sst": core_sst, "dyn": core_dyn}


def uses_feedback(g: Gate, style: str) -> bool:
    return style != "dyn" and needs_hold(g)


def build_subckt(cell_name: str) -> Subckt:
    """The transistor netlist of a cell, pins: inputs.., [RST], Z, VDD, VSS."""
    cell = parse_cell(cell_name)
    g = cell.gate
    if cell.variant == "weakkeeper" and not needs_hold(g):
        raise NaltoError(f"{cell_name}: {g.name} holds no state, so it has no keeper to undersize")
    keeper_l = KEEPER_L_UNDERSIZED if cell.variant == "weakkeeper" else KEEPER_L
    b = Builder(cell.name, g.pins, keeper_l)
    core = CORES[cell.style]
    fbk = uses_feedback(g, cell.style)
    # Z = not zb, except for b gates where Z follows zb (through q and Z when
    # there is feedback, else Z is zb itself)
    zb = "Z" if g.inverted and not fbk else "zb"
    fb = ("q" if g.inverted else "Z") if fbk else None
    top, bot = "VDD", "VSS"
    if g.reset:
        z_rst = 1 if g.reset == "d" else 0
        if (z_rst if g.inverted else 1 - z_rst) == 0:
            # reset drives zb low: NMOS on RST, pull-up headed by a PMOS on RST
            top = b.net("p")
            b.dev("p", top, "RST", "VDD", "rst")
            b.dev("n", zb, "RST", "VSS", "rst")
        else:
            # reset drives zb high: needs RST inverted (PMOS on rstb pulls zb
            # up, pull-down footed by an NMOS on rstb), the chapter's TH22n
            bot = b.net("n")
            b.inverter("RST", "rstb", role="rst")
            b.dev("n", bot, "rstb", "VSS", "rst")
            b.dev("p", zb, "rstb", "VDD", "rst")
    core(g, b, zb, fb, top, bot)
    if not g.inverted:
        b.inverter("zb", "Z")
    elif fbk:
        b.inverter("zb", "q")
        b.inverter("q", "Z")
    b.sub.comment = (f"{cell.name}: {g.name.upper()} {STYLES[cell.style]}, "
                     f"set = {sop_str(set_sop(g))} (factored {tree_str(factor(set_sop(g)))})"
                     + (", undersized keeper: cannot hold (test only)" if cell.variant else ""))
    return b.sub


def write_cdl(cell_name: str, out_dir: Path = CDL_DIR) -> Path:
    """Write build/cdl/<cell>.cdl (M lines, for LVS) and <cell>.spice (X lines)."""
    sub = build_subckt(cell_name)
    write_atomic(Path(out_dir) / f"{sub.name}.spice", sub.spice())
    return write_atomic(Path(out_dir) / f"{sub.name}.cdl", sub.cdl())


def weakkeeper_cells() -> list:
    """The undersized-keeper test cells (never in the library)."""
    from nalto.logic.gates import RELEASE_GATES, parse_gate
    return [f"nalto_{g}_sst_1_weakkeeper" for g in RELEASE_GATES if needs_hold(parse_gate(g))]


def main(argv=None):
    """python -m nalto.schematic.styles [cell ...]: write CDL/SPICE (default:
    every library cell, the dyn references and the weakkeeper test cells)."""
    import sys
    from nalto.logic.gates import library_cells
    cells = (sys.argv[1:] if argv is None else argv) or \
        library_cells() + library_cells(("dyn",)) + weakkeeper_cells()
    for c in cells:
        print(write_cdl(c))


if __name__ == "__main__":
    main()
