"""Switch-level proof that a transistor netlist implements the gate model.

Devices are switches: NMOS on at gate 1, PMOS on at gate 0. A node takes the
value of the supply it reaches through on devices; regular devices beat weak
(keeper) ones; a node reached by neither keeps its old value (charge) and is
marked floating; a node that may reach both at equal strength is X.
Devices whose W/L is below HOLD_MIN_WL are treated as unable to hold any
node (leakage and the stress current of the spice check beat them).

check() walks every state reachable from the all-inputs-0 (and RST) start
and applies every input vector from each, comparing Z with the model; for
st, nst and sst a floating gate-driving node is a failure (sst must hold
it through its weak inverter); only dyn may keep its state on charge."""
from nalto.logic.gates import parse_cell
from nalto.logic.model import GateModel
from nalto.schematic.netlist import Subckt

HOLD_MIN_WL = 0.05     # keeper NMOS 0.15/1.0 = 0.15 holds; undersized 0.15/8 does not
SUPPLIES = {"VDD": 1, "VSS": 0}


class SwitchNet:
    def __init__(self, sub: Subckt, fixed):
        self.sub = sub
        self.fixed = set(fixed) | set(SUPPLIES)
        self.devs = []
        for m in sub.devices:
            if m.w / m.l < HOLD_MIN_WL:
                continue
            self.devs.append((m.is_p, m.g, m.d, m.s, m.role == "weak"))
        gates = {m.g for m in sub.devices}
        self.nodes = sorted(n for n in sub.nets() if n not in self.fixed)
        self.storage = [n for n in self.nodes if n in gates or n == "Z"]

    def _reach(self, vals, src, weak_ok, maybe_ok):
        """Nodes reachable from supply src through on devices."""
        seen, todo = {src}, [src]
        while todo:
            a = todo.pop()
            for is_p, g, d, s, weak in self.devs:
                if weak and not weak_ok:
                    continue
                gv = vals.get(g, "X")
                on = (gv == 0) if is_p else (gv == 1)
                if not (on or (maybe_ok and gv == "X")):
                    continue
                for x, y in ((d, s), (s, d)):
                    if x == a and y not in seen and y not in self.fixed:
                        seen.add(y)
                        todo.append(y)
        return seen

    def step(self, vals):
        """One simultaneous update; returns new values and floating nodes."""
        new, floating = dict(vals), set()
        for weak_ok in (False, True):
            sure1 = self._reach(vals, "VDD", weak_ok, False)
            sure0 = self._reach(vals, "VSS", weak_ok, False)
            may1 = self._reach(vals, "VDD", weak_ok, True)
            may0 = self._reach(vals, "VSS", weak_ok, True)
            if not weak_ok:
                strong = (may1 | may0)
                res_strong = (sure1, sure0, may1, may0)
            else:
                res_weak = (sure1, sure0, may1, may0)
        for n in self.nodes:
            s1, s0, m1, m0 = res_strong
            if n not in strong:
                s1, s0, m1, m0 = res_weak
            if n in s1 and n not in m0:
                new[n] = 1
            elif n in s0 and n not in m1:
                new[n] = 0
            elif n in m1 or n in m0:
                new[n] = "X"
            else:
                floating.add(n)          # keeps its charge
        return new, floating

    def settle(self, vals, limit=50):
        for _ in range(limit):
            new, floating = self.step(vals)
            if new == vals:
                return new, floating
            vals = new
        return {n: ("X" if n in self.nodes else v) for n, v in vals.items()}, set(self.nodes)


def check(sub: Subckt, style: str, gate) -> list:
    """Failures (strings) of netlist sub against the model of gate; [] if none."""
    model = GateModel(gate)
    net = SwitchNet(sub, model.inputs)
    may_float = style == "dyn"          # sst must hold by its keeper
    fails = []

    def apply(vals, vec, z_prev, where):
        v = dict(vals)
        v.update(vec)
        v, floating = net.settle(v)
        want = model.next_z(vec, z_prev)
        tag = f"{where} -> {''.join(str(vec[k]) for k in model.inputs)}"
        if v.get("Z") != want:
            fails.append(f"{tag}: Z={v.get('Z')} expected {want}")
        bad = [n for n in net.storage if v.get(n) == "X"]
        if bad:
            fails.append(f"{tag}: node(s) {bad} at X (fight or unresolved)")
        if not may_float and floating & set(net.storage):
            fails.append(f"{tag}: node(s) {sorted(floating & set(net.storage))} float")
        return v, want

    starts = [{k: 0 for k in model.inputs}]
    if model.gate.reset:
        starts.append({**starts[0], "RST": 1})
    seen, todo = set(), []
    for vec in starts:
        vals = {n: "X" for n in net.nodes}
        vals.update(SUPPLIES)
        want = model.next_z(vec, 0)                 # from X the start must resolve
        vals, _ = net.settle({**vals, **vec})
        if vals.get("Z") != want:
            fails.append(f"start {vec}: Z={vals.get('Z')} expected {want}")
            continue
        key = (want, tuple(vec.values()))
        if key not in seen:
            seen.add(key)
            todo.append((vals, vec, want))
    while todo and len(fails) < 20:
        vals, vec0, z = todo.pop()
        where = f"Z={z} @{''.join(str(vec0[k]) for k in model.inputs)}"
        for vec in model.vectors():
            v, want = apply(vals, vec, z, where)
            key = (want, tuple(vec.values()))
            if key not in seen:
                seen.add(key)
                todo.append((v, vec, want))
    return fails


def check_cell(cell_name: str, sub: Subckt = None) -> list:
    from nalto.schematic.styles import build_subckt
    cell = parse_cell(cell_name)
    return check(sub or build_subckt(cell_name), cell.style, cell.gate)
