"""Placement of the two diffusion rows.

Each row is a set of transistor chains (Euler trails of the row's
source/drain graph, so neighbours share a diffusion); chains are separated by
an empty gate slot. Slots alternate diffusion / gate on one grid common to
both rows, so a gate signal present in both rows at the same slot becomes one
vertical poly line, as in the kit's cells."""
import itertools
from dataclasses import dataclass, field

GAP = None  # an empty gate slot between two chains


@dataclass
class Row:
    """slots[2k] = diffusion net (or None past the row end),
    slots[2k+1] = Device (or GAP)."""
    slots: list
    is_p: bool

    @property
    def n_slots(self):
        return len(self.slots)


def _chains(devices, limit):
    """Enumerate decompositions of the row graph into chains (fewest first)."""
    if not devices:
        return [[]]
    found = []
    seen = set()
    best = [len(devices) + 1]

    def key(chains):
        return tuple(tuple(getattr(x, "name", x) for x in c) for c in chains)

    def dfs(used, chains):
        if len(found) >= limit:
            return
        if len(chains) > best[0] + 1:
            return
        if len(used) == len(devices):
            k = key(chains)
            if k not in seen:
                seen.add(k)
                found.append([list(c) for c in chains])
                best[0] = min(best[0], len(chains))
            return
        cur = chains[-1] if chains else None
        extended = False
        if cur is not None:
            end = cur[-1]
            for i, m in enumerate(devices):
                if i in used or end not in (m.s, m.d):
                    continue
                other = m.d if m.s == end else m.s
                extended = True
                cur.extend([m, other])
                used.add(i)
                dfs(used, chains)
                used.discard(i)
                del cur[-2:]
        if not extended:
            starts = []
            for i, m in enumerate(devices):
                if i not in used:
                    starts += [(i, m, m.s, m.d), (i, m, m.d, m.s)]
            for i, m, a, b in starts:
                chains.append([a, m, b])
                used.add(i)
                dfs(used, chains)
                used.discard(i)
                chains.pop()

    dfs(set(), [])
    found.sort(key=len)
    return found


def row_orders(devices, is_p, limit=2000):
    """Candidate rows, fewest chains first."""
    out = []
    for chains in _chains(devices, limit):
        slots = []
        for c in chains:
            if slots:
                slots.append(GAP)
            slots.extend(c)
        out.append(Row(slots, is_p))
    return out


def gate_net(slot):
    return None if slot is GAP or slot is None else slot.g


def merges(nrow, prow, offset_n, offset_p):
    n = {i + offset_n: gate_net(s) for i, s in enumerate(nrow.slots) if i % 2}
    p = {i + offset_p: gate_net(s) for i, s in enumerate(prow.slots) if i % 2}
    return sum(1 for i, g in n.items() if g is not None and p.get(i) == g)


@dataclass
class Placement:
    n: list          # slot index -> diffusion net / Device / GAP / None
    p: list
    n_slots: int
    merged: int = 0
    notes: list = field(default_factory=list)
    blocked: int = 0
    density: int = 0

    def padded(self, k):
        """The same rows with k empty slots (diffusion + gate pairs) added,
        half on each side: room for the router at the cell ends."""
        left = k // 2 // 2 * 2
        right = k - left
        return Placement([None] * left + self.n + [None] * right,
                         [None] * left + self.p + [None] * right,
                         self.n_slots + k, self.merged, list(self.notes), self.blocked, self.density)


def placements(ndevs, pdevs, pins=(), limit_rows=60):
    """Pairs of rows on a common slot grid, narrowest and best-aligned first."""
    nrows = row_orders(ndevs, False, limit=400)[:limit_rows]
    prows = row_orders(pdevs, True, limit=400)[:limit_rows]
    cands = []
    for nr, pr in itertools.product(nrows, prows):
        for flip in (False, True):
            prs = list(reversed(pr.slots)) if flip else pr.slots
            p = Row(prs, True)
            span = max(nr.n_slots, p.n_slots)
            for off in range(0, abs(nr.n_slots - p.n_slots) + 1, 2):
                on, op = (0, off) if nr.n_slots >= p.n_slots else (off, 0)
                m = merges(nr, p, on, op)
                ns = [None] * span
                ps = [None] * span
                for i, s in enumerate(nr.slots):
                    ns[i + on] = s
                for i, s in enumerate(p.slots):
                    ps[i + op] = s
                cands.append(Placement(ns, ps, span, m))
    unique = {}
    for c in cands:
        key = (tuple(gate_net(s) if i % 2 else s for i, s in enumerate(c.n)),
               tuple(gate_net(s) if i % 2 else s for i, s in enumerate(c.p)))
        unique.setdefault(key, c)
    cands = list(unique.values())
    for c in cands:
        c.blocked = wire_score(c)
        c.density = channel_density(c)
    cands.sort(key=lambda c: (c.n_slots, c.density, c.blocked - 4 * c.merged))
    return cands


def _spans(pl, rails):
    """Per signal net: its column span, the rows it has diffusion or gates
    in, and whether it drives a gate."""
    spans, rows, gates = {}, {}, set()
    for tag, row in (("n", pl.n), ("p", pl.p)):
        for i, s in enumerate(row):
            if s is None or s is GAP:
                continue
            name = s if i % 2 == 0 else s.g
            if name in rails:
                continue
            if i % 2:
                gates.add(name)
            rows.setdefault(name, set()).add(tag)
            lo, hi = spans.get(name, (i, i))
            spans[name] = (min(lo, i), max(hi, i))
    return spans, rows, gates


def channel_density(pl, rails=("VDD", "VSS")):
    """The most nets that must cross one column boundary inside the
    channel: nets with a gate, or with diffusion in both rows (a net on one
    row's diffusion alone can run over that row). The channel has four
    Metal1 tracks, so this is what decides whether a placement routes."""
    spans, rows, gates = _spans(pl, rails)
    chan = [spans[k] for k in spans if k in gates or len(rows[k]) == 2]
    return max([sum(1 for lo, hi in chan if lo <= x < hi) for x in range(pl.n_slots)] + [0])


def wire_score(pl, rails=("VDD", "VSS")):
    """Estimated wiring: the column span of every signal net, plus a
    penalty for each column where the two rows hold different gates (two
    poly contacts in one column)."""
    spans = _spans(pl, rails)[0]
    score = sum(hi - lo for lo, hi in spans.values())
    for i in range(1, pl.n_slots, 2):
        gn, gp = gate_net(pl.n[i]), gate_net(pl.p[i])
        if gn is not None and gp is not None and gn != gp:
            score += 2
    return score

