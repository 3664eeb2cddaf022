"""Placement of the two diffusion rows.

Each row is a set of transistor chains (Euler trails of the row's
source/drain graph, so neighbours share a diffusion); chains are separated by
an empty gate slot. Slots alternate diffusion / gate on one grid common to
both rows, so a gate signal present in both rows at the same slot becomes one
vertical poly line, as in the kit's cells."""
import itertools
import math
import random
from dataclasses import dataclass, field
from pathlib import Path

GAP = None  # an empty gate slot between two chains
# A placement whose channel density (see channel_density) is at most this
# leaves one of the four channel tracks free; denser ones are tried later.
EASY_DENSITY = 3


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


def _join(chains):
    """Row slots of chains given as (chain, reversed) pairs, GAP between."""
    slots = []
    for c, rev in chains:
        if slots:
            slots.append(GAP)
        slots.extend(reversed(c) if rev else c)
    return slots


def _pair(ns, ps, off):
    """N and P slots on one grid, the P row shifted by `off` (even) slots."""
    on, op = (0, off) if off >= 0 else (-off, 0)
    span = max(len(ns) + on, len(ps) + op)
    n, p = [None] * span, [None] * span
    n[on:on + len(ns)] = ns
    p[op:op + len(ps)] = ps
    return Placement(n, p, span)


def _merged(pl):
    return sum(1 for i in range(1, pl.n_slots, 2)
               if gate_net(pl.n[i]) is not None and gate_net(pl.n[i]) == gate_net(pl.p[i]))


def annealed(ndevs, pdevs, restarts=16, steps=2500, seed=1):
    """Placements that keep the channel density low, by simulated annealing
    over chain decompositions (fewest chains and one more), the order and
    direction of the chains in each row, and the offset of the P row. The
    enumeration in placements() keeps the narrowest rows but lists chain
    orders only as the chain search finds them; on cells of 16 or more
    devices none of those orders brings the density under 5, while other
    orders reach 3 for two more slots. Seeded: the result is the same on
    every run. Returns the best placement of each restart."""
    rng = random.Random(seed)
    decs = []
    for devs in (ndevs, pdevs):
        d = _chains(devs, 400)
        fewest = min(len(c) for c in d)
        decs.append([c for c in d if len(c) <= fewest + 1])

    def build(state):
        return _pair(_join(state[0]), _join(state[1]), state[2])

    def cost(pl):
        # density first (it decides routability), then width, then wiring
        return (100 * channel_density(pl) + 30 * crossing_density(pl) + 3 * pl.n_slots
                + 0.2 * (wire_score(pl) - 4 * _merged(pl)))

    def fresh(r):
        chains = [(c, rng.random() < 0.5) for c in rng.choice(decs[r])]
        rng.shuffle(chains)
        return chains

    out = []
    for _ in range(restarts):
        state = [fresh(0), fresh(1), rng.choice((-4, -2, 0, 2, 4))]
        cur = cost(build(state))
        best = (cur, state)
        temp = 2.0
        for _ in range(steps):
            new = [list(state[0]), list(state[1]), state[2]]
            r, k = rng.randrange(2), rng.random()
            row = new[r]
            if k < 0.3 and len(row) > 1:
                i, j = rng.sample(range(len(row)), 2)
                row[i], row[j] = row[j], row[i]
            elif k < 0.6:
                i = rng.randrange(len(row))
                row[i] = (row[i][0], not row[i][1])
            elif k < 0.75:
                new[2] += rng.choice((-2, 2))
            elif k < 0.85:
                # split a chain at one of its inner diffusion nodes: a wider
                # row whose pieces can sit next to the devices they wire to
                i = rng.randrange(len(row))
                c, rev = row[i]
                if len(c) >= 5:
                    cut = 2 * rng.randrange(1, len(c) // 2)
                    row[i:i + 1] = [(c[:cut + 1], rev), (c[cut:], rev)]
            elif k < 0.95 and len(row) > 1:
                # join two chains that end and start on the same net
                i, j = rng.sample(range(len(row)), 2)
                a = row[i][0][::-1] if row[i][1] else row[i][0]
                b = row[j][0][::-1] if row[j][1] else row[j][0]
                if a[-1] == b[0]:
                    row[i] = (a + b[1:], False)
                    del row[j]
            else:
                new[r] = fresh(r)
            c = cost(build(new))
            if c <= cur or rng.random() < math.exp(-(c - cur) / temp):
                state, cur = new, c
                if c < best[0]:
                    best = (c, new)
            temp *= 0.999
        pl = build(best[1])
        pl.merged = _merged(pl)
        out.append(pl)
    return out


def placements(ndevs, pdevs, pins=(), limit_rows=60):
    """Pairs of rows on a common slot grid: those with a channel density
    the four tracks can take (3 or less) first, then narrowest and
    best-aligned first."""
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
    cands += annealed(ndevs, pdevs)
    unique = {}
    for c in cands:
        key = (tuple(gate_net(s) if i % 2 else s for i, s in enumerate(c.n)),
               tuple(gate_net(s) if i % 2 else s for i, s in enumerate(c.p)))
        unique.setdefault(key, c)
    cands = list(unique.values())
    for c in cands:
        c.blocked = wire_score(c)
        c.density = channel_density(c)
    cands.sort(key=lambda c: (max(c.density - EASY_DENSITY, 0), c.n_slots, c.density,
                              c.blocked - 4 * c.merged))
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


def crossing_density(pl, rails=("VDD", "VSS")):
    """The most signal nets of any kind that cross one column boundary.
    A net on one row's diffusion alone cannot run along its row in Metal1
    past another net's contact pad, so it too needs the channel or Metal2."""
    spans = _spans(pl, rails)[0]
    return max([sum(1 for lo, hi in spans.values() if lo <= x < hi)
                for x in range(pl.n_slots)] + [0])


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



# ---- placement hints: the placement the search chose, kept as data ----
# The search (place_and_route without a hint) takes seconds to many minutes
# per cell; its winner is recorded in placements.json beside this file, and a
# build routes that placement directly. A hint that no longer fits the
# schematic is refused (HintError) and the build searches again.
HINTS_FILE = Path(__file__).with_name("placements.json")


class HintError(ValueError):
    pass


def to_hint(pl) -> dict:
    """Slots as names: diffusion nets at even slots, device names at odd
    slots, null for an empty slot."""
    def names(row):
        return [None if s is None else (s if i % 2 == 0 else s.name) for i, s in enumerate(row)]
    return {"n": names(pl.n), "p": names(pl.p)}


def from_hint(hint: dict, ndevs, pdevs) -> Placement:
    """The Placement a hint describes, checked against the devices: every
    device once, in its own row, between its own source and drain."""
    rows = []
    for tag, devs in (("n", ndevs), ("p", pdevs)):
        by_name = {m.name: m for m in devs}
        row, seen = [], set()
        for i, s in enumerate(hint[tag]):
            if i % 2 == 0 or s is None:
                row.append(s)
                continue
            m = by_name.get(s)
            if m is None or s in seen:
                raise HintError(f"{tag} row: device {s} unknown or placed twice")
            seen.add(s)
            if {hint[tag][i - 1], hint[tag][i + 1] if i + 1 < len(hint[tag]) else None} != {m.s, m.d}:
                raise HintError(f"{tag} row: {s} is not between its source and drain")
            row.append(m)
        if seen != set(by_name):
            raise HintError(f"{tag} row: devices missing: {sorted(set(by_name) - seen)}")
        rows.append(row)
    if len(rows[0]) != len(rows[1]):
        raise HintError("rows of different length")
    pl = Placement(rows[0], rows[1], len(rows[0]))
    pl.merged = _merged(pl)
    pl.density = channel_density(pl)
    return pl


def load_hints() -> dict:
    import json
    return json.loads(HINTS_FILE.read_text()) if HINTS_FILE.is_file() else {}


def save_hints(new: dict):
    """Merge hints into placements.json (sorted, one cell per entry)."""
    import json
    from nalto.schematic.netlist import write_atomic
    hints = load_hints()
    hints.update(new)
    lines = [f" {json.dumps(k)}: {json.dumps(v)}" for k, v in sorted(hints.items())]
    write_atomic(HINTS_FILE, "{\n" + ",\n".join(lines) + "\n}\n")
