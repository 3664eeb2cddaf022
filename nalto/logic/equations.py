"""Gate equations derived from the set function (never typed in).

Every NCL set function is monotone (positive unate), so its minimal sum of
products is the set of its minimal true vectors (its prime implicants).
The complement of a monotone function is a sum of products of complemented
literals whose terms are the minimal hitting sets of those primes.

An SOP is a frozenset of terms, a term a frozenset of input names; whether a
literal is complemented is said by the function name (hold0/reset use
complemented literals only). A factored form is a tree:
("v", name) | ("s", (child, ..)) series/AND | ("p", (child, ..)) parallel/OR."""
from functools import lru_cache
from itertools import combinations

from nalto.logic.gates import Gate


def _sop(terms) -> frozenset:
    return frozenset(frozenset(t) for t in terms)


def minimal_sets(pred, names) -> frozenset:
    """Minimal subsets S of names with pred(S) true (pred monotone)."""
    found = []
    for k in range(len(names) + 1):
        for c in combinations(names, k):
            s = frozenset(c)
            if pred(s) and not any(f <= s for f in found):
                found.append(s)
    return frozenset(found)


def set_sop(g: Gate) -> frozenset:
    return minimal_sets(g.set_true, g.inputs)


def hold1_sop(g: Gate) -> frozenset:
    return _sop([x] for x in g.inputs)


def reset_sop(g: Gate) -> frozenset:          # complemented literals
    return _sop([g.inputs])


def hold0_sop(g: Gate) -> frozenset:          # complemented literals: not set
    primes = set_sop(g)
    return minimal_sets(lambda s: all(p & s for p in primes), g.inputs)


def sop_str(sop, neg=False) -> str:
    mark = "'" if neg else ""
    terms = sorted(("".join(x + mark for x in sorted(t)) for t in sop), key=lambda t: (len(t), t))
    return " + ".join(terms) if terms else "0"


def eval_sop(sop, ones, neg=False) -> bool:
    ones = set(ones)
    return any(all((x not in ones) if neg else (x in ones) for x in t) for t in sop)


# ---------------------------------------------------------------- factoring
def leaves(tree) -> int:
    return 1 if tree[0] == "v" else sum(leaves(c) for c in tree[1])


def tree_str(tree, neg=False, top=True) -> str:
    if tree[0] == "v":
        return tree[1] + ("'" if neg else "")
    if tree[0] == "s":
        return "".join(tree_str(c, neg, False) if c[0] != "p" else f"({tree_str(c, neg, False)})"
                       for c in tree[1])
    return " + ".join(tree_str(c, neg, False) for c in tree[1])


def eval_tree(tree, ones, neg=False) -> bool:
    if tree[0] == "v":
        return (tree[1] not in ones) if neg else (tree[1] in ones)
    f = all if tree[0] == "s" else any
    return f(eval_tree(c, ones, neg) for c in tree[1])


def _mk(kind, kids):
    flat = []
    for k in kids:
        flat.extend(k[1] if k[0] == kind else [k])
    return flat[0] if len(flat) == 1 else (kind, tuple(flat))


def factor(sop) -> tuple:
    """Series/parallel tree with the fewest literals (transistors) found by
    common-cube extraction, product decomposition and cube division."""
    return _tidy(_factor(frozenset(frozenset(t) for t in sop)))


def _first(tree) -> str:
    return tree[1] if tree[0] == "v" else min(_first(c) for c in tree[1])


def _tidy(tree):
    """Parallel branches in alphabetical order, larger first: A(B + C) + BC."""
    if tree[0] == "v":
        return tree
    kids = [_tidy(c) for c in tree[1]]
    if tree[0] == "p":
        kids.sort(key=lambda c: (_first(c), -leaves(c)))
    return (tree[0], tuple(kids))


@lru_cache(maxsize=None)
def _factor(sop: frozenset) -> tuple:
    terms = sorted(sop, key=lambda t: (len(t), sorted(t)))
    if not terms or frozenset() in sop:
        raise ValueError("constant function has no transistor network")
    if len(terms) == 1:
        return _mk("s", [("v", x) for x in sorted(terms[0])])
    common = frozenset.intersection(*terms)
    if common:
        rest = frozenset(t - common for t in terms)
        lits = [("v", x) for x in sorted(common)]
        if frozenset() in rest:          # x + xy = x: absorbed
            return _mk("s", lits)
        return _mk("s", lits + [_factor(rest)])
    best = None
    support = sorted(frozenset.union(*terms))
    # product (P)(Q) over disjoint supports, e.g. AC+BC+AD+BD = (A+B)(C+D)
    for k in range(1, len(support)):
        for v1 in combinations(support, k):
            if support[0] not in v1:
                continue
            v1 = frozenset(v1)
            p = frozenset(t & v1 for t in terms)
            q = frozenset(t - v1 for t in terms)
            if frozenset() in p or frozenset() in q or len(p) * len(q) != len(terms):
                continue
            if frozenset(a | b for a in p for b in q) == sop:
                cand = _mk("s", [_factor(p), _factor(q)])
                if best is None or leaves(cand) < leaves(best):
                    best = cand
    # c (quotient) + remainder, for each cube c shared by two or more terms,
    # e.g. ABC+ABD+ACD+BCD = AB(C+D) + CD(A+B)
    cubes = {a & b for a, b in combinations(terms, 2)} - {frozenset()}
    for c in sorted(cubes, key=lambda c: (len(c), sorted(c))):
        quot = frozenset(t - c for t in terms if c <= t)
        rem = frozenset(t for t in terms if not c <= t)
        if len(quot) < 2 or not rem or frozenset() in quot:
            continue
        cand = _mk("p", [_mk("s", [("v", x) for x in sorted(c)] + [_factor(quot)]), _factor(rem)])
        if best is None or leaves(cand) < leaves(best):
            best = cand
    flat = _mk("p", [_mk("s", [("v", x) for x in sorted(t)]) for t in terms])
    if best is None or leaves(flat) < leaves(best):
        best = flat
    return best


def equations(g: Gate) -> dict:
    """All four functions of the gate as SOP text plus the factored forms."""
    s, h0 = set_sop(g), hold0_sop(g)
    return {"set": sop_str(s), "hold1": sop_str(hold1_sop(g)),
            "reset": sop_str(reset_sop(g), True), "hold0": sop_str(h0, True),
            "set_factored": tree_str(factor(s)), "hold0_factored": tree_str(factor(h0), True)}
