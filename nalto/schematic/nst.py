"""New static style (the chapter's section 4): set and hold1 merged into one
pull-down network, reset and hold0 into one pull-up network.

Following the chapter's guidelines, per network: drop the hold network,
duplicate the switching network (pull-up: the reset chain in other input
orders; pull-down: set branches flipped end for end), then join internal
nodes with keepers (devices gated by the feedback net) so that with the
keepers on the network computes hold1 (pull-down) or hold0 (pull-up). With
the keepers off the network is set (resp. reset) by construction, as every
duplicate repeats a set branch (resp. the full reset chain).

The joins are found by exhaustive search over node pairs, fewest keepers
first; a conversion is taken only if it needs fewer keepers than the original
network (guideline 4), else that half stays original static: a partial
conversion, reported as such."""
from functools import lru_cache
from itertools import combinations, permutations

from nalto.logic.equations import eval_tree, factor, set_sop
from nalto.logic.gates import Gate
from nalto.schematic import styles

MAX_KEEPERS = 4


def _masks(g: Gate):
    vecs = g.vectors()
    pos = {x: sum(1 << i for i, v in enumerate(vecs) if x in v) for x in g.inputs}
    full = (1 << len(vecs)) - 1
    return vecs, pos, full


def _conducts(n_nodes, edges, merges, src=0, dst=1) -> int:
    """Truth table (bit per vector) of conduction src->dst, with node pairs in
    `merges` shorted (keepers on)."""
    rep = list(range(n_nodes))

    def find(a):
        while rep[a] != a:
            a = rep[a]
        return a
    for a, b in merges:
        rep[find(a)] = find(b)
    es = [(find(a), find(b), m) for a, b, m in edges]
    reach = [0] * n_nodes
    reach[find(src)] = -1
    changed = True
    while changed:
        changed = False
        for a, b, m in es:
            for u, v in ((a, b), (b, a)):
                r = reach[u] & m & ~reach[v]
                if r:
                    reach[v] |= r
                    changed = True
    return reach[find(dst)]


def _search(n_nodes, edges, target, full, kmax):
    pairs = [p for p in combinations(range(n_nodes), 2) if p != (0, 1)]
    for k in range(1, kmax + 1):
        for merges in combinations(pairs, k):
            if _conducts(n_nodes, edges, merges) & full == target:
                return merges
    return None


def _automorphisms(g: Gate) -> list:
    """Input permutations that leave the set function unchanged."""
    out = []
    for perm in permutations(g.inputs):
        sig = dict(zip(g.inputs, perm))
        if all(g.set_true(v) == g.set_true({sig[x] for x in v}) for v in g.vectors()):
            out.append(sig)
    return out


@lru_cache(maxsize=None)
def pullup_plan(g: Gate):
    """(chains, merges) or None. Nodes: 0 = top (VDD side), 1 = zb, then the
    inner nodes of each chain in order."""
    vecs, pos, full = _masks(g)
    hold0 = sum(1 << i for i, v in enumerate(vecs) if not g.set_true(v))
    orig = styles.st_pullup_plan(g)[0]          # keepers of the original: hold0 devices
    kmax = min(MAX_KEEPERS, orig - 1)
    perms = list(permutations(g.inputs))
    autos = _automorphisms(g)
    best = None
    for nchain in (1, 2, 3) if len(g.inputs) <= 3 else (1, 2):
        for chains in combinations(perms, nchain):
            # chain sets equal up to a symmetry of the gate need one search only
            if any(tuple(sorted(tuple(sig[x] for x in ch) for ch in chains)) < chains
                   for sig in autos):
                continue
            nodes, edges = 2, []
            for ch in chains:
                ids = [0] + list(range(nodes, nodes + len(ch) - 1)) + [1]
                nodes += len(ch) - 1
                edges += [(a, b, full & ~pos[x]) for x, a, b in zip(ch, ids, ids[1:])]
            m = _search(nodes, edges, hold0, full, kmax if best is None else len(best[1]) - 1)
            if m is not None:
                best = (chains, m)
        if best:
            break                               # fewer chains first at equal keepers
    return best


def _pd_branches(g: Gate):
    tree = factor(set_sop(g))
    return [list(br[1]) if br[0] == "s" else [br]
            for br in (tree[1] if tree[0] == "p" else [tree])]


@lru_cache(maxsize=None)
def pulldown_plan(g: Gate):
    """(branches, merges) or None; branches are lists of stages (subtrees)
    from zb down; nodes 0 = zb, 1 = VSS side, then inner stage nodes."""
    vecs, pos, full = _masks(g)
    hold1 = full & ~1                              # any input asserted
    base = _pd_branches(g)
    plan = styles.st_pulldown_plan(g)[3]
    kmax = min(MAX_KEEPERS, plan - 1)
    multi = [i for i, br in enumerate(base) if len(br) > 1]
    best = None
    for ndup in range(len(multi) + 1):
        for dups in combinations(multi, ndup):
            branches = base + [base[i][::-1] for i in dups]
            nodes, edges = 2, []
            for br in branches:
                ids = [0] + list(range(nodes, nodes + len(br) - 1)) + [1]
                nodes += len(br) - 1
                for st, a, b in zip(br, ids, ids[1:]):
                    m = sum(1 << i for i, v in enumerate(vecs) if eval_tree(st, v))
                    edges.append((a, b, m))
            m = _search(nodes, edges, hold1, full, kmax if best is None else len(best[1]) - 1)
            if m is not None:
                best = (branches, m)
        if best:
            break
    return best


def core_nst(g, b, zb, fb, top, bot):
    pd, pu = pulldown_plan(g), pullup_plan(g)
    if pd:
        names = {0: zb, 1: bot}
        k = 2
        for br in pd[0]:
            ids = [0] + list(range(k, k + len(br) - 1)) + [1]
            k += len(br) - 1
            for i in ids[1:-1]:
                names[i] = b.net("n")
            for st, u, v in zip(br, ids, ids[1:]):
                b.tree(st, names[u], names[v], "n", "set")
        for u, v in pd[1]:
            b.dev("n", names[u], fb, names[v], "keeper")
    else:
        styles.st_pulldown(g, b, zb, fb, bot)
    if pu:
        names = {0: top, 1: zb}
        k = 2
        for ch in pu[0]:
            nodes = b.chain(list(ch), top, zb, "p", "reset")
            for i, net in enumerate(nodes[1:-1]):
                names[k + i] = net
            k += len(ch) - 1
        for u, v in pu[1]:
            b.dev("p", names[v], fb, names[u], "keeper")
    else:
        styles.st_pullup(g, b, zb, fb, top, bot)


def conversion(g: Gate) -> dict:
    """What the nst generator did for a gate, for the report."""
    if not styles.needs_hold(g):
        return {"pd": "n/a", "pu": "n/a"}
    return {"pd": "new" if pulldown_plan(g) else "original",
            "pu": "new" if pullup_plan(g) else "original"}
