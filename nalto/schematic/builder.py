"""Small helper that turns factored trees into transistors, names devices
MN0../MP0.. and internal nets n1../p1.., and applies the sizing table."""
from nalto.schematic.netlist import NMOS, PMOS, Device, Subckt
from nalto.schematic.sizing import KEEPER_L, size


class Builder:
    def __init__(self, name, pins, keeper_l=KEEPER_L):
        self.sub = Subckt(name, list(pins))
        self.count = {"n": 0, "p": 0}
        self.nets = {"n": 0, "p": 0}
        self.keeper_l = keeper_l

    def net(self, kind="n") -> str:
        """A fresh internal net: n<k> inside pull-down, p<k> inside pull-up stacks."""
        self.nets[kind] += 1
        return f"{kind}{self.nets[kind]}"

    def dev(self, kind, d, g, s, role):
        model = NMOS if kind == "n" else PMOS
        w, l = size(role, model, self.keeper_l)
        name = f"M{kind.upper()}{self.count[kind]}"
        self.count[kind] += 1
        self.sub.devices.append(Device(name, model, d, g, s, "VSS" if kind == "n" else "VDD",
                                       w, l, role=role))

    def edge(self, kind, top, g, bot, role):
        """One device between top (VDD/zb side) and bot: the source faces the
        rail (NMOS source at the bottom, PMOS source at the top)."""
        if kind == "n":
            self.dev(kind, top, g, bot, role)
        else:
            self.dev(kind, bot, g, top, role)

    def tree(self, tree, top, bot, kind, role):
        """Realize a series/parallel tree between top and bot (series children
        are placed from top to bot)."""
        if tree[0] == "v":
            self.edge(kind, top, tree[1], bot, role)
        elif tree[0] == "p":
            for c in tree[1]:
                self.tree(c, top, bot, kind, role)
        else:
            nodes = [top] + [self.net(kind) for _ in tree[1][1:]] + [bot]
            for c, a, b in zip(tree[1], nodes, nodes[1:]):
                self.tree(c, a, b, kind, role)

    def chain(self, names, top, bot, kind, role) -> list:
        """Series chain of single devices; returns the nodes top..bot."""
        nodes = [top] + [self.net(kind) for _ in names[1:]] + [bot]
        for x, a, b in zip(names, nodes, nodes[1:]):
            self.edge(kind, a, x, b, role)
        return nodes

    def inverter(self, inp, out, role="out"):
        self.dev("p", out, inp, "VDD", role)
        self.dev("n", out, inp, "VSS", role)
