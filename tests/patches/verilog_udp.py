"""Deliberate test bug: wrong rows in one UDP of a copy of the Verilog view; the Icarus walk against the Python model must fail.

with_udp_rows(text, gate, rows, what) returns a copy of the Verilog text
`text` whose primitive for `gate` holds `rows` [(inputs, Z, Z+)] instead of
the generated table, its first line naming the change. The product's
Verilog writer is not touched: the tests plant through this copy."""
from nalto.views import verilog as vmod

BUG_LINE = "// deliberate test bug: {what}; the Icarus walk against the Python model must fail\n"


def with_udp_rows(text: str, gate: str, rows, what: str) -> str:
    start = text.index(f"primitive {vmod.udp_name(gate)} ")
    head = text.index("  table\n", start) + len("  table\n")
    head = text.index("\n", head) + 1                 # keep the column comment line
    end = text.index("  endtable", head)
    body = "".join(f"     {' '.join(lhs)} : {cur} : {nxt};\n" for lhs, cur, nxt in rows)
    return BUG_LINE.format(what=what) + text[:head] + body + text[end:]
